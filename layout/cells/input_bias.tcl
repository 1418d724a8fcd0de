# Cell input_bias: input coupling, common-mode divider and its decoupling
set route {}

# Draw the coupling capacitor c and the decoupling d in one array, c in the
# lower rows and d above, in the squarest grid that holds both; extra
# dummies end the top row
set coupling [dict get $sizes ccouple units]
set decoupling [dict get $sizes cdec units]
set active [expr {$coupling + $decoupling}]
set cols [expr {int(ceil(sqrt($active)))}]
set rows [expr {int(ceil(double($active) / $cols))}]
set letters [string repeat c $coupling][string repeat d $decoupling]
append letters [string repeat D [expr {$rows * $cols - $active}]]
set map {}
for {set r 0} {$r < $rows} {incr r} {
    lappend map [string range $letters [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]]
}
pigtail::cmim_array [dict merge [dict get $sizes cunit] [list \
    name input_caps map $map \
    nets {c {top g bot in} d {top vcm bot vss}} \
    units [list c $coupling d $decoupling]]]
pigtail::guard_ring {name input_caps}

# Draw the divider from vdd (t0) to vss; vcm is its first tap
set top_bars [dict get $sizes rcm_top bars]
set divider_bars [expr {$top_bars + [dict get $sizes rcm_bottom bars]}]
if {[dict get $sizes rcm_top w] != [dict get $sizes rcm_bottom w] ||
    [dict get $sizes rcm_top l] != [dict get $sizes rcm_bottom l]} {
    error "input_bias: the divider is one string, so rcm_top and rcm_bottom must share their bar"
}
pigtail::rppd_string [dict merge [dict get $sizes rcm_top] [list \
    name input_divider mode string units $divider_bars]]
pigtail::guard_ring {name input_divider}

# Draw the gates' bias resistor, vcm at t0 and the gates at its far end
set bias_bars [dict get $sizes rbias bars]
pigtail::rppd_string [dict merge [dict get $sizes rbias] [list \
    name input_rbias mode string units $bias_bars]]
pigtail::guard_ring {name input_rbias}

# Stack the parts and tie their substrate rings together
pigtail::new_cell input_bias
set placed [pigtail::stack_parts input_bias {
    {input_caps caps} {input_divider divider} {input_rbias rbias}
} $route]
foreach part $placed {set part_of([dict get $part instance]) $part}
pigtail::bridge_stack $placed {-2.0 2.0} $route
set caps $part_of(caps)
set divider $part_of(divider)
set rbias $part_of(rbias)

# Gates and vcm on the left, where the top plates leave; the input, the
# supply and ground on the right
set ports {}
lappend ports g [pigtail::bus $placed left 0 [concat [pigtail::part_pins $caps g] \
    [pigtail::part_pins $rbias t$bias_bars]] $route]
lappend ports vcm [pigtail::bus $placed left 1 [concat [pigtail::part_pins $caps vcm] \
    [pigtail::part_pins $divider t$top_bars] [pigtail::part_pins $rbias t0]] $route]
lappend ports in [pigtail::bus $placed right 0 [pigtail::part_pins $caps in] $route]
lappend ports vdd [pigtail::bus $placed right 1 [pigtail::part_pins $divider t0] $route]
lappend ports vss [pigtail::bus $placed right 2 [concat [pigtail::part_pins $divider t$divider_bars] \
    [pigtail::part_pins $caps vss]] $route]

# Label the ports on their buses
pigtail::label_buses $ports $route
select clear
