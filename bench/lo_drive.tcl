# Gain against LO drive on the mixer bench, and the record page.
package require Tcl 8.6
set lo_drive_here [file dirname [file normalize [info script]]]
source [file join [file dirname $lo_drive_here] trim trim.tcl]

namespace eval lodrive {
    variable root [file dirname $::lo_drive_here]
    variable levels {-3 -2 -1 0 1 2 3}
    variable code 8
    variable prf -30
    # the template's LO line, 0 dBm available from the 50 ohm differential source
    variable lo_line {.param alo={sqrt(8*50*1e-3)/2}}
}

proc lodrive::Fail {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} $msg
}

# The mixer template with its 0 dBm LO line replaced by one at plo dBm.
proc lodrive::lo_template {text plo} {
    variable lo_line
    if {![string is double -strict $plo]} {
        Fail "LO level '$plo' is not a number"
    }
    set out {}
    set hits 0
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[regexp -nocase {^\s*\.param\M.*\malo\s*=} $line]} {
            if {[string trim $line] ne $lo_line} {
                Fail "template line $n sets alo other than '$lo_line': '$line'"
            }
            incr hits
            lappend out ".param plo_dbm=$plo" {.param alo={sqrt(8*50*1e-3*10**(plo_dbm/10))/2}}
            continue
        }
        lappend out $line
    }
    if {$hits != 1} {
        Fail "the template holds $hits .param alo= lines, not exactly one"
    }
    return [join $out "\n"]
}

# The LO amplitude a source half gives at plo dBm, for the page and the tests
proc lodrive::lo_amplitude {plo} {
    return [expr {sqrt(8 * 50 * 1e-3 * pow(10.0, $plo / 10.0)) / 2.0}]
}

# The netlist of a view, copied into the record's folder.
proc lodrive::view_netlist {view dir} {
    variable root
    file mkdir $dir
    switch -- $view {
        macro {
            set source [file join $root build extracted ulu_fold.spice]
            set text [measure::read_text $source "extracted macro"]
            if {[lindex [split $text "\n"] 0] ne "* ulu_fold, extracted by Magic"} {
                Fail "$source is not Magic's extraction of ulu_fold: run signoff extract\
                      signoff/macro.toml ulu_fold"
            }
            set path [file join $dir ulu_fold.spice]
            file copy -force $source $path
        }
        merged - extracted {
            # join_view refuses any leaf whose first line is not of the view
            set path [trim::join_view $view $dir]
        }
        default { Fail "unknown view '$view' (known: macro, merged, extracted)" }
    }
    return [list $path [view_sentence $view]]
}

proc lodrive::view_sentence {view} {
    switch -- $view {
        macro {
            return "the fully extracted macro (build/extracted/ulu_fold.spice, Magic's extraction\
                    of the drawn top with its wires and its 24 pF of drawn decoupling)"
        }
        merged {
            return "the sign-off's leaf netlists (core, cmfb and ref extracted by Magic with each\
                    group of parallel fingers merged into one instance with m, build/merged, with\
                    the estimated wires and the schematic decoupling of spice/ulu_fold.spice\
                    between them)"
        }
        extracted {
            return "the leaf-extracted macro (core, cmfb and ref as Magic extracts them, one\
                    instance a finger, build/extracted, with the estimated wires and the schematic\
                    decoupling of spice/ulu_fold.spice between them)"
        }
    }
    Fail "unknown view '$view' (known: macro, merged, extracted)"
}

proc lodrive::run {corners view workers dir} {
    variable levels
    variable code
    variable prf
    variable root
    set dir [file normalize $dir]
    foreach corner $corners {
        file delete -force [file join $dir $corner]
    }
    lassign [view_netlist $view $dir] netlist sentence
    set text [measure::read_text [file join $root bench mixer.sp] template]

    set jobs {}
    foreach corner $corners {
        set ctx [trim::context [list -corner $corner -netlist $netlist -dir [file join $dir $corner]]]
        lassign [trim::corner_conditions $corner] temp vdd
        foreach plo $levels {
            dict set ctx template [lo_template $text $plo]
            lappend jobs [list $ctx [Tag $plo] $prf $temp $vdd $code]
        }
    }
    set trim::runs 0
    set sized {}
    foreach job $jobs {
        lset job 0 [dict replace [lindex $job 0] budget [llength $jobs]]
        lappend sized $job
    }
    trim::launch_all $sized $workers 1
    return [record $corners $view $dir]
}

proc lodrive::Tag {plo} {
    return [string map {- m} lo${plo}dbm]
}

# The page from the run folders: every level of every corner, a missing or failed run as a miss.
proc lodrive::record {corners view dir} {
    variable levels
    variable code
    variable prf
    set dir [file normalize $dir]
    set sentence [view_sentence $view]
    set netlist [file join $dir [dict get {macro ulu_fold.spice merged netlist.spice
                                            extracted netlist.spice} $view]]
    set cells [dict create]
    set first {}
    set last {}
    foreach corner $corners {
        lassign [trim::corner_conditions $corner] temp vdd
        foreach plo $levels {
            set found [glob -nocomplain -types d -directory [file join $dir $corner] \
                           "run*_[Tag $plo]_code[format %02d $code]"]
            if {[llength $found] == 0} {
                dict set cells [list $corner $plo] [list 0 "not run"]
                continue
            }
            if {[llength $found] > 1} {
                dict set cells [list $corner $plo] [list 0 "[llength $found] run folders for one level"]
                continue
            }
            set rdir [lindex $found 0]
            foreach f [glob -nocomplain -directory $rdir deck.sp run.log] {
                set m [file mtime $f]
                if {$first eq "" || $m < $first} { set first $m }
                if {$last eq "" || $m > $last} { set last $m }
            }
            set run [dict create name [file tail $rdir] dir $rdir prf $prf temp $temp vdd $vdd code $code]
            set deck ""
            catch {set deck [measure::read_text [file join $rdir deck.sp] deck]}
            if {[lsearch -exact [split $deck "\n"] ".include $netlist"] < 0} {
                dict set cells [list $corner $plo] [list 0 "its deck does not include $netlist"]
            } elseif {[catch {trim::finish $run 0 "" {}} m]} {
                dict set cells [list $corner $plo] [list 0 $m]
            } else {
                dict set cells [list $corner $plo] [list 1 $m]
            }
        }
    }
    if {$first eq ""} {
        Fail "no run folders under $dir"
    }
    return [page $corners $sentence $cells $first [expr {$last - $first}] $dir]
}

proc lodrive::Level {plo} {
    if {$plo == 0} {
        return 0
    }
    return [format %+d $plo]
}

proc lodrive::page {corners sentence cells started seconds dir} {
    variable levels
    variable code
    variable prf
    set date [clock format $started -format "%Y-%m-%d %H:%M"]
    set t "# Gain against LO drive\n\n"
    append t "Generated by `make lo-drive` (bench/lo_drive.tcl); do not edit by hand.\n\n"
    append t "The mixer bench (bench/mixer.sp, measured as trim/measure.tcl mixer does) was run at\
              code [search::bits $code] with RF at $prf dBm and the LO from [lindex $levels 0] to\
              +[lindex $levels end] dBm in 1 dB steps, on $sentence. The LO level is the power\
              available from the bench's differential source (two 25 ohm halves, as at 0 dBm), and\
              only the LO amplitude of the bench is changed. Each corner runs at its own supply and\
              temperature: [join [lmap c $corners {lassign [trim::corner_conditions $c] tc v; format "%s at %s C and %.2f V" $c $tc $v}] {, }].\
              The runs started $date and took [format %.0f [expr {$seconds / 60.0}]] min in all;\
              their folders are under [trim::Relative $dir].\n\n"

    set head "| LO (dBm) |"
    set rule "|---|"
    foreach c $corners {
        append head " $c |"
        append rule "---|"
    }
    set misses {}
    foreach {title key} {"Gain (dB), IF amplitude over RF pin amplitude, with its change from the\
                           0 dBm LO in parentheses" gain_db "Supply power (mW)" power_mw} {
        append t "$title:\n\n$head\n$rule\n"
        foreach plo $levels {
            append t "| [Level $plo] |"
            foreach c $corners {
                lassign [dict get $cells [list $c $plo]] ok m
                lassign [dict get $cells [list $c 0]] ok0 m0
                if {!$ok} {
                    append t " failed |"
                    if {$key eq "gain_db"} {
                        lappend misses "$c at [Level $plo] dBm: $m"
                    }
                } elseif {$key eq "power_mw"} {
                    append t " [format %.3f [dict get $m power_mw]] |"
                } elseif {$ok0 && $plo != 0} {
                    set change [expr {[dict get $m gain_db] - [dict get $m0 gain_db]}]
                    append t " [format %.2f [dict get $m gain_db]] ([format %+.2f $change]) |"
                } else {
                    append t " [format %.2f [dict get $m gain_db]] |"
                }
            }
            append t "\n"
        }
        append t "\n"
    }

    # the range of gain over the drive, each corner
    set spans {}
    foreach c $corners {
        set gains {}
        foreach plo $levels {
            lassign [dict get $cells [list $c $plo]] ok m
            if {$ok} {
                lappend gains [list $plo [dict get $m gain_db]]
            }
        }
        if {[llength $gains] == [llength $levels]} {
            set sorted [lsort -real -index 1 $gains]
            lassign [lindex $sorted 0] plo_lo g_lo
            lassign [lindex $sorted end] plo_hi g_hi
            lappend spans "$c [format %.2f [expr {$g_hi - $g_lo}]] dB\
                           ([format %.2f $g_lo] dB at [Level $plo_lo] dBm to\
                           [format %.2f $g_hi] dB at [Level $plo_hi] dBm)"
        }
    }
    if {[llength $spans]} {
        append t "Over the drive range the gain moves by [join $spans {, }].\n"
    }
    if {[llength $misses]} {
        set n [llength $misses]
        append t "\n$n [expr {$n == 1 ? "run failed and gives" : "runs failed and give"}] no figure:\
                  [join $misses {; }].\n"
    }
    return $t
}

proc lodrive::main {argv} {
    set opts [dict create -corners tt -view macro -workers 4 -page 0]
    foreach {k v} $argv {
        if {$k ni {-corners -view -workers -dir -out -page}} {
            puts stderr "usage: tclsh bench/lo_drive.tcl ?-corners LIST? ?-view macro|merged|extracted?\
                         ?-workers N? ?-page 1? -dir DIR -out PAGE"
            return 2
        }
        dict set opts $k $v
    }
    if {[catch {
        foreach k {-dir -out} {
            if {![dict exists $opts $k]} {
                Fail "$k is missing"
            }
        }
        foreach c [dict get $opts -corners] {
            trim::corner_conditions $c
        }
        set w [dict get $opts -workers]
        if {![string is integer -strict $w] || $w < 1} {
            Fail "-workers must be a whole number >= 1, not '$w'"
        }
        if {[dict get $opts -page]} {
            set text [record [dict get $opts -corners] [dict get $opts -view] [dict get $opts -dir]]
        } else {
            set text [run [dict get $opts -corners] [dict get $opts -view] $w [dict get $opts -dir]]
        }
        set out [dict get $opts -out]
        set fh [open $out.tmp w]
        puts -nonewline $fh $text
        close $fh
        file rename -force $out.tmp $out
    } msg]} {
        puts stderr "lo_drive: $msg"
        return 1
    }
    puts -nonewline $text
    if {[regexp {failed and gives? no figure} $text]} {
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [lodrive::main $::argv]
}
