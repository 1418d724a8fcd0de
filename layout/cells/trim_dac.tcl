# Cell trim_dac: 5-bit R-2R trim DAC for VB5
set route {bus_w 0.8 bus_space 0.6}
set bits 5
set taps [dict get $sizes dac_taps]
set high_tap t[dict get $taps top]
set low_tap t[expr {[dict get $taps top] + [dict get $taps middle]}]
set divider_bars [expr {[dict get $taps top] + [dict get $taps middle] + [dict get $taps bottom]}]

# Draw the filter on VB5
pigtail::cmim_array [dict merge [dict get $sizes cunit] [list \
    name dac_filter map [list [string repeat f [dict get $sizes cfilter units]]] \
    nets {f {top vb5 bot vss}}]]
pigtail::guard_ring {name dac_filter}

# Draw the divider from vdd (t0) down to vss
pigtail::rppd_string [dict merge [dict get $sizes rdivider] [list \
    name dac_divider mode string units $divider_bars]]
pigtail::guard_ring {name dac_divider}

# Draw the ladder; its ports reach out in steps so that their runs part
pigtail::rppd_string [dict merge [dict get $sizes rladder] [list \
    name dac_ladder mode ladder bits $bits stub_stagger 1.2]]
pigtail::guard_ring {name dac_ladder}

# Draw the switch halves and bit inverters
pigtail::table_switch_row $sizes msn min [dict merge [dict get $parts switches] {name dac_switch_n}]
pigtail::guard_ring {name dac_switch_n}
pigtail::table_switch_row $sizes msp mip [dict merge [dict get $parts switches] {name dac_switch_p}]
pigtail::guard_ring {name dac_switch_p}

# Stack the parts and tie the substrate rings together
pigtail::new_cell trim_dac
set placed [pigtail::stack_parts trim_dac {
    {dac_filter filter} {dac_divider divider} {dac_ladder ladder} {dac_switch_n switch_n} {dac_switch_p switch_p}
} $route]
foreach part $placed {set part_of([dict get $part instance]) $part}
pigtail::bridge_stack $placed {-4.0 4.0} $route
set filter $part_of(filter)
set divider $part_of(divider)
set ladder $part_of(ladder)
set switch_n $part_of(switch_n)
set switch_p $part_of(switch_p)
set switches [list $switch_n $switch_p]

# Code bits and their inverted copies on the left
set index 0
set ports {}
for {set k 0} {$k < $bits} {incr k} {
    foreach net [list code$k bn$k] {
        set bus [pigtail::bus $placed left $index [pigtail::parts_pins $switches $net] $route]
        if {$net eq "code$k"} {lappend ports $net $bus}
        incr index
    }
}

# Divider's top and high tap and VB5 on the left, low tap, ladder legs
# and vss on the right; each tap's run leaves away from the other's
set bus [pigtail::bus $placed left $index [concat [pigtail::parts_pins $switches vdd] \
    [pigtail::part_pins $divider t0]] $route]
lappend ports vdd $bus
incr index
pigtail::bus $placed left $index [concat [pigtail::parts_pins $switches th] \
    [pigtail::part_pins $divider $high_tap]] $route
incr index
set bus [pigtail::bus $placed left $index [concat [pigtail::part_pins $ladder out] \
    [pigtail::part_pins $filter vb5]] $route]
lappend ports vb5 $bus
set index 0
pigtail::bus $placed right $index [concat [pigtail::parts_pins $switches tl] \
    [pigtail::part_pins $divider $low_tap]] $route
incr index
foreach net {legt leg0 leg1 leg2 leg3 leg4} pin {term b0 b1 b2 b3 b4} {
    pigtail::bus $placed right $index [concat [pigtail::parts_pins $switches $net] \
        [pigtail::part_pins $ladder $pin]] $route
    incr index
}
set bus [pigtail::bus $placed right $index [concat [pigtail::parts_pins $switches vss] \
    [pigtail::part_pins $divider t$divider_bars]] $route]
lappend ports vss $bus
incr index

# Buffered code bits on the right, outside the rest
for {set k 0} {$k < $bits} {incr k} {
    pigtail::bus $placed right $index [pigtail::parts_pins $switches bp$k] $route
    incr index
}

# Label the ports on their buses
pigtail::label_buses $ports $route
select clear
