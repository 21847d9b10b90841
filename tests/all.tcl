# all.tcl -- runs every tests/*.test in its own tclsh and sums the results

package require Tcl 8.6

set tests [file dirname [file normalize [info script]]]
set filepat *.test
set extra {}
foreach {k v} $argv {
    switch -- $k {
        -file { set filepat $v }
        -match { lappend extra -match $v }
        default {
            puts stderr "usage: tclsh tests/all.tcl ?-file PATTERN? ?-match PATTERN?"
            exit 2
        }
    }
}

# The listed misses: name -> reason.
set misses [dict create]
set missfile [file join $tests misses.txt]
if {[file exists $missfile]} {
    set fh [open $missfile r]
    foreach line [split [read $fh] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $fh
}

set passed {}
set failed {}
set skipped {}
set broken {}
foreach file [lsort [glob -nocomplain -directory $tests $filepat]] {
    set name [file tail $file]
    set rc [catch {exec [info nameofexecutable] $file -verbose {body pass skip error} {*}$extra 2>@1} out]
    regsub {\n?child process exited abnormally$} $out "" out
    set fp {}
    set ff {}
    set fs {}
    foreach line [split $out "\n"] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> t]} {
            lappend fp $t
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> t]} {
            lappend fs $t
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> t]} {
            lappend ff $t
        }
    }
    set ff [lsort -unique $ff]
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
              $out -> total np ns nf]} {
        lappend broken $name
        puts "---- $name did not finish:\n$out"
        continue
    }
    if {$np != [llength $fp] || $nf != [llength $ff]} {
        lappend broken $name
        puts "---- $name: its summary ($np passed, $nf failed) disagrees with its lines"
    }
    puts [format "%-16s %3d passed, %d failed, %d skipped" $name [llength $fp] [llength $ff] [llength $fs]]
    # The output of each failing test: from its first ==== line to its last.
    foreach t $ff {
        set show 0
        set block {}
        foreach line [split $out "\n"] {
            if {[string match "==== $t *" $line] || $line eq "==== $t FAILED"} {
                set show 1
            }
            if {$show} {
                lappend block "    $line"
            }
            if {$line eq "==== $t FAILED"} {
                set show 0
            }
        }
        set tag [expr {[dict exists $misses $t] ? "listed miss" : "FAILED"}]
        puts "  $tag: $t\n[join $block \n]"
    }
    lappend passed {*}$fp
    lappend failed {*}$ff
    lappend skipped {*}$fs
}

set listed {}
set unlisted {}
foreach t $failed {
    if {[dict exists $misses $t]} {
        lappend listed $t
    } else {
        lappend unlisted $t
    }
}
foreach t $broken {
    lappend unlisted "$t (file)"
}
if {[llength $skipped]} {
    puts "skipped (constraint not met): [join $skipped {, }]"
}
foreach t [dict keys $misses] {
    if {$t in $passed} {
        puts "listed miss now passes, remove it from tests/misses.txt: $t"
    }
}
if {[llength $listed]} {
    puts "listed misses ([llength $listed], failing, not counted below):"
    foreach t $listed {
        puts "  $t: [dict get $misses $t]"
    }
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
puts "[llength $passed] passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] > 0}]
