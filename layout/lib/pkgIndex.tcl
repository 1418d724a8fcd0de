# Package index of the layout library
package ifneeded pigtail 0.1 [list source [file join $dir pigtail.tcl]]
