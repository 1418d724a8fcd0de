# Build one cell in Magic
# Run as: magic -dnull -noconsole -rcfile KIT_MAGICRC layout/build.tcl
# with PIGTAIL_CELL (cell name) and PIGTAIL_OUT (output folder) set.

set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(PIGTAIL_CELL)
set out [file normalize $env(PIGTAIL_OUT)]

# Keep generated names and GDS writes repeatable
random seed 1

# Load the library and the size table
lappend auto_path [file join $root layout lib]
package require pigtail
source [file join $root sizing sizes.tcl]
source [file join $root layout parts.tcl]

# Draw the cell and write it
puts "build: drawing $cell"
if {[catch {source [file join $root layout cells $cell.tcl]} message]} {
    puts stderr "build: $cell failed: $message"
    exit 1
}
file mkdir $out
load $cell
gds write [file join $out $cell.gds]
puts "build: wrote [file join $out $cell.gds]"
quit -noprompt
