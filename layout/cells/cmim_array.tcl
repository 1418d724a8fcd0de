# Cell cmim_array: input coupling capacitor and a ratioed section
set unit [dict get $sizes cunit]
set ratio [dict get $sizes cratio]
set coupling [dict get $sizes ccouple units]
dict set unit units [dict merge $ratio [list c $coupling]]

# Lay the coupling capacitor c around the ratioed section, group b around
# group a about one centroid, in the squarest grid of odd sides that holds
# them. Extra dummies fill the grid's first row from the left and its last
# row from the right, so that the grid stays point-symmetric about the
# section.
if {[dict get $ratio a] != 1 || [dict get $ratio b] != 4} {
    error "cmim_array: the ratioed section is drawn as one a unit inside four b units, got $ratio"
}
set active [expr {$coupling + 5}]
set best ""
for {set rows 3} {$rows * $rows <= 4 * $active} {incr rows 2} {
    set cols [expr {int(ceil(double($active) / $rows))}]
    if {$cols % 2 == 0} {incr cols}
    if {$cols < 3} {set cols 3}
    set spare [expr {$rows * $cols - $active}]
    set score [expr {$spare + abs($rows - $cols)}]
    if {$best eq "" || $score < [lindex $best 0]} {set best [list $score $rows $cols $spare]}
}
lassign $best score rows cols spare
set map {}
for {set r 0} {$r < $rows} {incr r} {lappend map [string repeat c $cols]}
set middle_row [expr {$rows / 2}]
set middle_col [expr {$cols / 2}]
foreach {dr dc letter} {-1 0 b 0 -1 b 0 0 a 0 1 b 1 0 b} {
    set row [lindex $map [expr {$middle_row + $dr}]]
    lset map [expr {$middle_row + $dr}] [string replace $row [expr {$middle_col + $dc}] [expr {$middle_col + $dc}] $letter]
}
# Spare places become dummy units, half at the start of the first row and
# the rest at the end of the last
set half [expr {$spare / 2}]
set rest [expr {$spare - $half}]
if {$half > 0} {
    lset map 0 [string replace [lindex $map 0] 0 [expr {$half - 1}] [string repeat D $half]]
}
if {$rest > 0} {
    set last [lindex $map end]
    lset map end [string replace $last [expr {$cols - $rest}] end [string repeat D $rest]]
}

pigtail::cmim_array [dict merge $unit [list name cmim_array map $map nets {c {top gate bot in}}]]
pigtail::guard_ring {name cmim_array}
