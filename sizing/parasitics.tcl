#!/usr/bin/env tclsh
# Net contribution study of parasitics

package require csv

namespace eval parasitics {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # ngspice refuses a zero resistance and raises one below 1 mohm to
    # 1 mohm with a warning, so a shorted resistor is written as 1 mohm
    variable short_ohm 1e-3

    # Leave out the nodes that ngspice takes as ground
    variable ground {0 gnd}

    # Run two decks at once, each on one ngspice thread
    variable jobs 2

    # Collect the runs that ended
    variable ended {}
}
source [file join $parasitics::root sizing ngspice.tcl]
source [file join $parasitics::root check extracted.tcl]

# Name the net of a node
# The name comes back in lower case, as ngspice folds node names.
proc parasitics::net_of {node} {
    set net [string tolower [lindex [split [string map {__ \x01} $node] \x01] 0]]
    if {$net eq ""} {error "node $node has no net name before __"}
    return $net
}

# True for a ground node
proc parasitics::grounded {node} {
    variable ground
    return [expr {[string tolower $node] in $ground}]
}

# Read one subcircuit of a netlist
# Inside it, anything but X, R, C, comments and blanks stops with an error;
# the text around it is kept as it stands.
proc parasitics::read_cell {path cell} {
    if {![file readable $path]} {error "netlist $path is missing"}
    set lines [split [string trimright [spice::read_file $path] \n] \n]

    # Join continuation lines to the line they continue
    set logical {}
    set number 0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+" && [llength $logical]} {
            set last [lindex $logical end]
            dict lappend last lines $line
            dict append last joined " [string range $trimmed 1 end]"
            lset logical end $last
            continue
        }
        lappend logical [dict create number $number lines [list $line] joined $trimmed]
    }

    # Find the cell and sort its body
    set state before
    set head {}
    set body {}
    set tail {}
    foreach entry $logical {
        set joined [dict get $entry joined]
        set text [join [dict get $entry lines] \n]
        set words [regexp -all -inline {\S+} $joined]
        set first [string tolower [lindex $words 0]]
        set where "$path line [dict get $entry number]"
        switch $state {
            before {
                lappend head $text
                if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                    set state inside
                }
            }
            inside {
                if {$first eq ".ends"} {
                    set state after
                    lappend tail $text
                    continue
                }
                lappend body [entry $words $text $where]
            }
            after {
                if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                    error "subcircuit $cell is defined twice in $path"
                }
                lappend tail $text
            }
        }
    }
    if {$state eq "before"} {error "no subcircuit $cell in $path"}
    if {$state eq "inside"} {error "subcircuit $cell in $path has no .ends"}
    return [dict create path $path cell $cell head $head body $body tail $tail]
}

# Sort one line of the cell
proc parasitics::entry {words text where} {
    set head [string tolower [string index [lindex $words 0] 0]]
    if {$head in {"" "*"}} {
        if {[llength [split $text \n]] > 1} {error "continuation of a comment or blank in $where"}
        return [dict create kind note text $text]
    }
    switch -- $head {
        r - c {
            if {[llength $words] != 4} {error "unreadable [expr {$head eq "r" ? "resistor" : "capacitor"}] in $where: [join $words]"}
            lassign $words name a b value
            if {[catch {extracted::number $value} number]} {
                error "value of $name in $where is not a number: $value"
            }
            return [dict create kind $head text $text name $name a $a b $b value $number]
        }
        x {
            # Take the words before the first parameter, less the model
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend plain $word
            }
            if {[llength $plain] < 2} {error "unreadable device in $where: [join $words]"}
            return [dict create kind x text $text nodes [lrange $plain 0 end-1]]
        }
    }
    error "unreadable line in $where: [join $words]"
}

# Total each net's resistors and capacitance (fF)
# A coupling counts on both of its nets.
proc parasitics::net_totals {cell} {
    set totals [dict create]
    foreach entry [dict get $cell body] {
        switch [dict get $entry kind] {
            x {set nodes [dict get $entry nodes]}
            r - c {set nodes [list [dict get $entry a] [dict get $entry b]]}
            default continue
        }
        set nets {}
        foreach node $nodes {
            if {[grounded $node]} continue
            set net [net_of $node]
            if {![dict exists $totals $net]} {dict set totals $net {r_count 0 c_count 0 c_ff 0.0}}
            if {$net ni $nets} {lappend nets $net}
        }

        # Count the resistor or capacitor
        set kind [dict get $entry kind]
        if {$kind eq "r" && [inside [dict get $entry a] [dict get $entry b]] ne ""} {
            dict with totals [lindex $nets 0] {incr r_count}
        }
        if {$kind eq "c"} {
            foreach net $nets {
                dict with totals $net {
                    incr c_count
                    set c_ff [expr {$c_ff + [dict get $entry value] * 1e15}]
                }
            }
        }
    }
    return $totals
}

# Find the one net of two nodes
proc parasitics::inside {a b} {
    if {[grounded $a] || [grounded $b] || [net_of $a] ne [net_of $b]} {return ""}
    return [net_of $a]
}

# Find the two nets of a coupling
proc parasitics::joined {a b} {
    if {[grounded $a] || [grounded $b] || [net_of $a] eq [net_of $b]} {return ""}
    return [lsort [list [net_of $a] [net_of $b]]]
}

# Total the coupling of each net pair (fF)
proc parasitics::pair_totals {cell} {
    set totals [dict create]
    foreach entry [dict get $cell body] {
        if {[dict get $entry kind] ne "c"} continue
        set pair [joined [dict get $entry a] [dict get $entry b]]
        if {$pair eq ""} continue
        dict set totals $pair [expr {([dict exists $totals $pair] ? [dict get $totals $pair] : 0.0) \
            + [dict get $entry value] * 1e15}]
    }
    return $totals
}

# Write the netlist with one change
# A kind of none leaves it as read.
proc parasitics::variant {cell kind target} {
    variable short_ohm
    set lines [dict get $cell head]
    set changed 0
    foreach entry [dict get $cell body] {
        set type [dict get $entry kind]
        if {$type in {r c}} {
            set a [dict get $entry a]
            set b [dict get $entry b]
        }
        switch -- $kind/$type {
            short_r/r {
                if {[inside $a $b] eq $target} {
                    lappend lines "[dict get $entry name] $a $b $short_ohm"
                    incr changed
                    continue
                }
            }
            delete_c/c {
                if {(![grounded $a] && [net_of $a] eq $target) || (![grounded $b] && [net_of $b] eq $target)} {
                    incr changed
                    continue
                }
            }
            delete_pair/c {
                if {[joined $a $b] eq [lsort $target]} {
                    incr changed
                    continue
                }
            }
        }
        lappend lines [dict get $entry text]
    }
    if {$kind ne "none" && $changed == 0} {error "$kind [join $target {, }] changes nothing in [dict get $cell path]"}
    return [join [concat $lines [dict get $cell tail]] \n]\n
}

# Count instances of a subcircuit
proc parasitics::instances {text cell} {
    set count 0
    set inside_control 0
    set inside_cell 0
    foreach line [split [regsub -all {\n\s*\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {set inside_control 1}
        if {$first eq ".endc"} {set inside_control 0}
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {set inside_cell 1}
        if {$first eq ".ends" && $inside_cell} {set inside_cell 0; continue}
        if {$inside_control || $inside_cell || [string index $first 0] ne "x"} continue
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend plain $word
        }
        if {[string equal -nocase [lindex $plain end] $cell]} {incr count}
    }
    return $count
}

# List the variants of a study
proc parasitics::plan {cell threshold} {
    set nets [net_totals $cell]
    set variants {}
    set notes {}
    foreach net [lsort [dict keys $nets]] {
        if {[dict get $nets $net r_count] > 0} {
            lappend variants [dict create kind short_r target $net \
                c_ff [dict get $nets $net c_ff] r_count [dict get $nets $net r_count]]
        } else {
            lappend notes "net $net has no resistor within it, not shorted"
        }
    }
    foreach net [lsort [dict keys $nets]] {
        if {[dict get $nets $net c_count] > 0} {
            lappend variants [dict create kind delete_c target $net \
                c_ff [dict get $nets $net c_ff] r_count [dict get $nets $net r_count]]
        } else {
            lappend notes "net $net has no capacitor, not deleted"
        }
    }
    set pairs [pair_totals $cell]
    set below 0
    foreach pair [lsort [dict keys $pairs]] {
        if {[dict get $pairs $pair] > $threshold} {
            lappend variants [dict create kind delete_pair target $pair c_ff [dict get $pairs $pair] r_count ""]
        } else {
            incr below
        }
    }
    lappend notes "$below of [dict size $pairs] net pairs couple $threshold fF or less, not deleted"
    return [dict create variants $variants notes $notes]
}

# Sort rows by the size of a change
proc parasitics::sort_rows {rows figure} {
    set keyed {}
    foreach row $rows {
        set change [dict get $row changes $figure]
        if {![string is double -strict $change]} {error "change of $figure is not a number: $change"}
        lappend keyed [list [expr {abs($change)}] $row]
    }
    return [lmap pair [lsort -real -decreasing -index 0 $keyed] {lindex $pair 1}]
}

# Check one run and read its figures
proc parasitics::check_run {folder status log figures} {
    if {$status ne "0"} {error "ngspice $status in $folder (see [file join $folder run.log])"}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted} $line]} {
            error "ngspice error in [file join $folder run.log]: [string trim $line]"
        }
    }
    if {![llength $figures]} {
        set figures [printed $log]
        if {![llength $figures]} {error "no figure printed in [file join $folder run.log]"}
    }
    return [spice::parse_figures $log $figures $folder]
}

# List the figures of a log
proc parasitics::printed {log} {
    set names {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name]} {
            if {$name ni $names} {lappend names $name}
        }
    }
    return $names
}

# Start ngspice in a run folder
proc parasitics::start {folder} {
    global env
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b run.sp < /dev/null 2>@1] r} pipe]
    cd $here
    if {$status} {error "ngspice did not start in $folder: $pipe"}
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list parasitics::collect $pipe $folder]
    set parasitics::log($folder) ""
}

# Gather a run's output and note its end. The handler runs outside any
# catch of the caller, so its own errors end the run as failed rather than
# leave the study waiting on it.
proc parasitics::collect {pipe folder} {
    variable log
    variable ended
    set status ""
    if {[catch {
        append log($folder) [read $pipe]
        if {[eof $pipe]} {set status [close_run $pipe $folder]}
    } message]} {
        catch {close $pipe}
        set status "failed: $message"
    }
    if {$status ne ""} {lappend ended [list $folder $status]}
}

# Close a run and write its log
proc parasitics::close_run {pipe folder} {
    variable log
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited [lindex $code 2]" : "failed: $message"}]
    }
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $log($folder)
    close $handle
    return $status
}

# Run the folders two at a time
# The first failure stops the study once the runs under way have ended.
proc parasitics::run_all {folders figures report} {
    variable jobs
    variable ended
    variable log
    set queue $folders
    set running 0
    set results [dict create]
    set failure ""
    while {[llength $queue] || $running} {
        while {$failure eq "" && $running < $jobs && [llength $queue]} {
            set queue [lassign $queue folder]
            start $folder
            incr running
        }
        vwait ::parasitics::ended
        foreach item $ended {
            lassign $item folder status
            incr running -1
            if {$failure ne ""} continue
            if {[catch {check_run $folder $status $log($folder) $figures} values]} {
                set failure $values
                set queue {}
                continue
            }
            dict set results $folder $values
            {*}$report $folder $values
        }
        set ended {}
    }
    if {$failure ne ""} {error $failure}
    return $results
}

# Make one run folder
proc parasitics::prepare {folder deck init netlist} {
    file mkdir $folder
    foreach name {run.sp .spiceinit cells.spice} text [list $deck $init $netlist] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
}

# Name a variant's folder
proc parasitics::folder_name {index variant} {
    set target [regsub -all {[^A-Za-z0-9_.-]} [join [dict get $variant target] .] _]
    return [format "%03d_%s_%s" $index [dict get $variant kind] $target]
}

# Write the table as Markdown and CSV
proc parasitics::write_tables {out rows figures baseline heading} {
    set md [list "# $heading" ""]
    lappend md "Baseline: [join [lmap figure $figures {format "%s = %.6g" $figure [dict get $baseline $figure]}] {, }]." ""
    lappend md "Each change is the variant's figure less the baseline's; rows are sorted by the size of the change of [lindex $figures 0]." ""
    lappend md "| kind | net or pair | C (fF) | R count | [join [lmap figure $figures {string cat "change of " $figure}] { | }] |"
    lappend md "|[string repeat ---| [expr {4 + [llength $figures]}]]"
    set csv [list [csv::join [concat {kind target c_ff r_count} [lmap figure $figures {string cat $figure _change}]]]]
    foreach row $rows {
        set changes [lmap figure $figures {format %+.4g [dict get $row changes $figure]}]
        set exact [lmap figure $figures {format %.6g [dict get $row changes $figure]}]
        set c_ff [format %.3f [dict get $row c_ff]]
        lappend md "| [dict get $row kind] | [join [dict get $row target] {, }] | $c_ff | [dict get $row r_count] | [join $changes { | }] |"
        lappend csv [csv::join [concat [list [dict get $row kind] [join [dict get $row target] " "] $c_ff [dict get $row r_count]] $exact]]
    }
    foreach {name lines} [list contributions.md $md contributions.csv $csv] {
        set handle [open [file join $out $name] w]
        puts $handle [join $lines \n]
        close $handle
    }
}

# Print progress with the time taken
proc parasitics::say {text} {
    variable started
    puts [format "parasitics %6.1f s: %s" [expr {([clock milliseconds] - $started) / 1000.0}] $text]
    flush stdout
}

# Print one variant's changes
proc parasitics::report {figures baseline total folder values} {
    variable done
    incr done
    set changes [lmap figure $figures {
        format "%s %+.4g" $figure [expr {[dict get $values $figure] - [dict get $baseline $figure]}]
    }]
    say "\[$done/$total\] [file tail $folder]: [join $changes {, }]"
}

# Run the study on a run folder
# With no figure named, it takes every figure that the baseline prints.
proc parasitics::study {source spiceinit cell_name figures threshold out} {
    variable started [clock milliseconds]
    variable done 0

    # Read the deck, the init and the cell once: signoff may rewrite the
    # run folder while the study runs
    foreach path [list [file join $source run.sp] [file join $source cells.spice] $spiceinit] {
        if {![file readable $path]} {error "[file normalize $path] is missing"}
    }
    set deck [spice::read_file [file join $source run.sp]]
    set init [spice::read_file $spiceinit]
    if {![regexp -nocase -line {^\s*\.include\s+["']?cells\.spice["']?\s*$} $deck]} {
        error "[file join $source run.sp] does not include cells.spice, so a changed netlist would not reach it"
    }
    set netlist_path [file join $source cells.spice]
    say "reading $cell_name in $netlist_path"
    set cell [read_cell $netlist_path $cell_name]
    set used [instances "$deck\n[join [concat [dict get $cell head] [dict get $cell tail]] \n]" $cell_name]
    if {$used == 0} {error "no instance of $cell_name in [file join $source run.sp] or $netlist_path"}
    set plan [plan $cell $threshold]
    foreach note [dict get $plan notes] {say "note: $note"}
    set variants [dict get $plan variants]
    if {[llength $variants] == 0} {error "$cell_name in $netlist_path has no parasitic to study"}

    # Write a folder for the baseline and for each variant
    set runs [file join $out runs]
    file delete -force $runs [file join $out contributions.md] [file join $out contributions.csv]
    file mkdir $runs
    set baseline_folder [file join $runs 000_baseline]
    prepare $baseline_folder $deck $init [variant $cell none {}]
    set folders {}
    set index 0
    foreach variant $variants {
        set folder [file join $runs [folder_name [incr index] $variant]]
        prepare $folder $deck $init [variant $cell [dict get $variant kind] [dict get $variant target]]
        lappend folders $folder
        set by_folder($folder) $variant
    }
    set counts [dict create]
    foreach variant $variants {dict incr counts [dict get $variant kind]}
    say "$used instance(s) of $cell_name; [llength $variants] variants\
        ([join [lmap {kind n} $counts {string cat $n " " $kind}] {, }]) in $runs"

    # Run the unchanged netlist with the same ngspice and options
    say "baseline"
    set baseline [dict get [run_all [list $baseline_folder] $figures {apply {{folder values} {}}}] $baseline_folder]
    if {![llength $figures]} {set figures [dict keys $baseline]}
    say "baseline: [join [lmap figure $figures {format "%s = %.6g" $figure [dict get $baseline $figure]}] {, }]"

    # Run the variants
    set report [list parasitics::report $figures $baseline [llength $folders]]
    set results [run_all $folders $figures $report]

    # Sort the changes and write the tables
    set rows {}
    foreach folder $folders {
        set row $by_folder($folder)
        set values [dict get $results $folder]
        dict set row changes [dict map {figure value} $values {expr {$value - [dict get $baseline $figure]}}]
        lappend rows $row
    }
    set rows [sort_rows $rows [lindex $figures 0]]
    write_tables $out $rows $figures $baseline "Parasitic contributions of $cell_name in [file normalize $source]"
    say "wrote [file join $out contributions.md] and contributions.csv"

    # Print the top rows
    say "top rows by the size of the change of [lindex $figures 0]:"
    foreach row [lrange $rows 0 9] {
        puts [format "  %-11s %-24s %10.3f fF  %s" [dict get $row kind] [join [dict get $row target] {, }] [dict get $row c_ff] \
            [join [lmap figure $figures {format "%s %+.4g" $figure [dict get $row changes $figure]}] {  }]]
    }
    return $rows
}

# Script: tclsh sizing/parasitics.tcl CONFIG BENCH CELL ?--corner tt?
# ?--figures a,b? ?--threshold 5? ?--out DIR?, or --run DIR CELL to study
# a run folder holding run.sp, cells.spice and .spiceinit
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    set options [dict create --corner tt --figures "" --threshold 5 --out "" --run ""]
    set positional {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {[dict exists $options $word]} {
            if {$i + 1 >= [llength $argv]} {puts stderr "parasitics: $word needs a value"; exit 2}
            dict set options $word [lindex $argv [incr i]]
        } elseif {[string match --* $word]} {
            puts stderr "parasitics: unknown option $word"; exit 2
        } else {
            lappend positional $word
        }
    }
    set run [dict get $options --run]
    set wanted [expr {$run eq "" ? 3 : 1}]
    if {[llength $positional] != $wanted} {
        puts stderr "usage: tclsh sizing/parasitics.tcl CONFIG BENCH CELL \[--corner tt\] \[--figures a,b\] \[--threshold 5\] \[--out DIR\]"
        puts stderr "   or: tclsh sizing/parasitics.tcl --run DIR CELL \[--figures a,b\] \[--threshold 5\] \[--out DIR\]"
        exit 2
    }
    set threshold [dict get $options --threshold]
    if {![string is double -strict $threshold] || $threshold < 0} {
        puts stderr "parasitics: threshold $threshold is not a capacitance in fF"; exit 2
    }
    set figures [lmap name [split [dict get $options --figures] ,] {string trim $name}]
    set figures [lsearch -all -inline -not -exact $figures ""]
    foreach name $figures {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {puts stderr "parasitics: $name is not a figure name"; exit 2}
    }
    set corner [dict get $options --corner]
    set out [dict get $options --out]
    if {$out ne ""} {set out [file normalize $out]}
    if {$run ne ""} {set run [file normalize $run]}

    set status [catch {
        if {$run eq ""} {
            # Make the run folder with signoff, from the project's root
            lassign $positional config bench cell
            set config [file normalize $config]
            cd $parasitics::root
            set name [file rootname [file tail $config]]
            set top [file join build signoff $name.sim.$bench]
            # signoff sim exits non-zero when a row misses its limit, so its
            # status alone cannot tell a missed row from a failed run: the
            # run folder must be written by this call, and the study's own
            # baseline run of the deck stops on any error
            puts "parasitics: signoff sim $config $bench --corner $corner --samples 0"
            set started [clock seconds]
            set source [file normalize [file join $top spec $bench $corner]]
            if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} message]} {
                foreach file {run.sp cells.spice} {
                    set path [file join $source $file]
                    if {![file exists $path] || [file mtime $path] < $started} {
                        error "signoff sim $config $bench --corner $corner failed: $message"
                    }
                }
                puts "parasitics: signoff sim exited non-zero (a missed row or a failed run); the baseline run decides"
            }
            set spiceinit [file normalize [file join $top spice .spiceinit]]
            if {$out eq ""} {set out [file normalize [file join build parasitics ${bench}_${cell}_$corner]]}
        } else {
            set cell [lindex $positional 0]
            set source $run
            set spiceinit [file join $run .spiceinit]
            if {$out eq ""} {set out [file normalize [file join $parasitics::root build parasitics [file tail $run]_$cell]]}
        }
        if {![file isdirectory $source]} {error "run folder $source is missing"}
        file mkdir $out
        parasitics::study $source $spiceinit $cell $figures $threshold $out
    } message]
    if {$status} {
        puts stderr "parasitics: $message"
        exit 1
    }
}
