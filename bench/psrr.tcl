# Supply rejection of the macro with its LO held, and the record page.
package require Tcl 8.6
set psrr_here [file dirname [file normalize [info script]]]
source [file join [file dirname $psrr_here] trim trim.tcl]

namespace eval psrr {
    variable root [file dirname $::psrr_here]
    variable ports {rfp rfn lop lon ifp ifn trim3 trim2 trim1 trim0 pd vdd vss}
    variable held {rfp rfn lop lon ifp ifn gp gn trim3 trim2 trim1 trim0 pd vdd vss}
    variable states {balanced phase_a}
    variable frequencies {1e6 1e8}
    variable decades {1e5 1e6 1e7 1e8 1e9}
    variable columns {frequency if_diff if_cm vdd_pin ripple}
    variable freq_tol 1e-6
}

proc psrr::Fail {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} $msg
}

# The fully extracted top as ulu_fold_held, with its labelled gate nets gp, gn as ports.
proc psrr::held_from_macro {text} {
    variable ports
    variable held
    set lines [split [string trimright $text "\n"] "\n"]
    if {[lindex $lines 0] ne "* ulu_fold, extracted by Magic"} {
        Fail "the netlist is not Magic's extraction of ulu_fold"
    }
    set head ".subckt ulu_fold [join $ports]"
    set at [lsearch -exact $lines $head]
    if {$at < 0} {
        Fail "the netlist has no line '$head'"
    }
    set end [lsearch -exact $lines ".ends ulu_fold"]
    if {$end < $at} {
        Fail "the netlist has no .ends ulu_fold after its .subckt line"
    }
    set nets {}
    foreach line [lrange $lines $at+1 $end-1] {
        if {[string index $line 0] ni {* +}} {
            lappend nets {*}[lrange [regexp -all -inline {\S+} $line] 1 end]
        }
    }
    foreach net {gp gn} {
        if {$net ni $nets} {
            Fail "the extracted top has no net $net"
        }
    }
    lset lines $at ".subckt ulu_fold_held [join $held]"
    lset lines $end ".ends ulu_fold_held"
    return [join $lines "\n"]\n
}

# A leaf view as ulu_fold_held: ulu_fold_open with its CMFB loop closed.
proc psrr::held_wrapper {} {
    return ".subckt ulu_fold_held rfp rfn lop lon ifp ifn gp gn trim3 trim2 trim1 trim0 pd vdd vss
xm rfp rfn lop lon ifp ifn gp gn vcmfb vcmfb trim3 trim2 trim1 trim0 pd vdd vss ulu_fold_open
.ends ulu_fold_held\n"
}

# Rows of a wrdata table with the bench's columns, as lists of numbers.
proc psrr::read_table {path} {
    variable columns
    set text [measure::read_text $path "ac table"]
    set lines [split [string trim $text] "\n"]
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$head ne $columns} {
        Fail "$path has columns '$head', not '$columns'"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $columns]} {
            Fail "$path line $n holds [llength $row] fields, not [llength $columns]"
        }
        foreach v $row {
            if {![string is double -strict $v] || $v != $v || abs($v) > 1e300} {
                Fail "$path line $n: '$v' is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        Fail "$path holds no rows"
    }
    return $rows
}

# At frequency f: IF differential and common-mode ripple and the pin's ripple over the
# source's, in dB. The row must be at f itself, never interpolated.
proc psrr::figures_at {rows f} {
    variable freq_tol
    foreach row $rows {
        lassign $row freq diff cm pin ripple
        if {abs($freq / $f - 1.0) <= $freq_tol} {
            if {!($ripple > 0)} {
                Fail "the source ripple at [measure::Si $f Hz] is $ripple, not positive"
            }
            foreach {name v} [list if_diff $diff if_cm $cm vdd_pin $pin] {
                if {!($v > 0)} {
                    Fail "$name at [measure::Si $f Hz] is $v: no ripple reached it"
                }
            }
            return [dict create \
                diff_db [expr {20.0 * log10($diff / $ripple)}] \
                cm_db [expr {20.0 * log10($cm / $ripple)}] \
                pin_db [expr {20.0 * log10($pin / $ripple)}]]
        }
    }
    Fail "the table has no row at [measure::Si $f Hz]"
}

proc psrr::Write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Writes the deck and netlist of a view into dir and starts ngspice; returns the channel.
proc psrr::start {view corner dir} {
    variable root
    file delete -force $dir
    file mkdir $dir
    switch -- $view {
        macro {
            set source [file join $root build extracted ulu_fold.spice]
            set netlist [held_from_macro [measure::read_text $source "extracted macro"]]
        }
        merged - extracted {
            # join_view refuses any leaf whose first line is not of the view
            set joined [trim::join_view $view $dir]
            set netlist "[measure::read_text $joined netlist][held_wrapper]"
        }
        default { Fail "unknown view '$view' (known: macro, merged, extracted)" }
    }
    Write [file join $dir held.spice] $netlist

    lassign [trim::corner_conditions $corner] temp vdd
    set header [trim::rewrite_header [trim::corner_header $corner 0] $temp $vdd]
    set body [lrange [split [measure::read_text [file join $root bench psrr.sp] bench] "\n"] 1 end]
    set body [string map [list {$ROOT} $root] [join $body "\n"]]
    set title "* ulu-fold supply rejection, $view view, corner $corner, code 1000"
    Write [file join $dir deck.sp] "$title\n$header.include [file join $dir held.spice]\n$body"
    Write [file join $dir .spiceinit] [trim::spiceinit [dict create base $dir signoff 0]]
    set here [pwd]
    cd $dir
    set chan [open "|ngspice -b deck.sp >& run.log" w]
    cd $here
    return $chan
}

proc psrr::finish {dir chan} {
    if {[catch {close $chan} msg]} {
        set why ""
        catch {
            set line [measure::failure_line [measure::read_text [file join $dir run.log] log]]
            if {$line ne ""} { set why ": $line" }
        }
        Fail "ngspice failed in $dir$why"
    }
    return [figures $dir]
}

# The figures of a finished run folder: state -> frequency -> dict, the operating points and
# the gate bias.
proc psrr::figures {dir} {
    variable states
    variable frequencies
    variable decades
    set log [measure::read_text [file join $dir run.log] log]
    set line [measure::failure_line $log]
    if {$line ne ""} {
        Fail "the log in $dir says '$line'"
    }
    if {![regexp -line {^gate_bias_v = (\S+)$} $log -> vg] || ![string is double -strict $vg]} {
        Fail "the log in $dir gives no gate bias"
    }
    set out [dict create gate_bias_v $vg]
    foreach state $states {
        if {![regexp -line "^psrr: state $state written$" $log]} {
            Fail "the log in $dir does not say that state $state was written"
        }
        foreach key {supply_ma if_cm_v} {
            if {![regexp -line "^${key}_$state = (\\S+)$" $log -> v] || ![string is double -strict $v]} {
                Fail "the log in $dir gives no ${key}_$state"
            }
            dict set out $state $key $v
        }
        set rows [read_table [file join $dir psrr_$state.txt]]
        foreach f [lsort -unique -real [concat $frequencies $decades]] {
            dict set out $state $f [figures_at $rows $f]
        }
    }
    return $out
}

proc psrr::Db {x} {
    set text [format %.1f $x]
    return [expr {$text eq "-0.0" ? "0.0" : $text}]
}

proc psrr::page {views corner results started seconds workers dir} {
    variable states
    variable frequencies
    variable decades
    set names [dict create macro "fully extracted macro" merged "merged leaves" extracted "leaf-extracted"]
    set t "# Supply rejection\n\n"
    append t "Generated by `make psrr` (bench/psrr.tcl, bench/psrr.sp); do not edit by hand.\n\n"
    append t "A ripple source in series with the 1.2 V supply drives the vdd pin through a bond wire\
              of 0.5 ohm and 1 nH, and vss is the ideal ground. The figures are the IF ripple over\
              the source's ripple from an .ac run, in dB: the differential IF (ifp - ifn) and the\
              common-mode IF ((ifp + ifn)/2). The vdd pin row gives the ripple that reaches the pin\
              past the bond wire and the macro's decoupling. The quad's gates are held through 25 ohm\
              each, balanced at their own bias or in phase A (gp 0.3 V above it, gn 0.3 V below), so\
              that the LO state is fixed for the small-signal run. Code 1000, corner $corner\
              (27 C, 1.2 V), no mismatch, RF and LO pins at 25 ohm to ground, the IF pins loaded as on\
              the mixer bench.\n\n"
    set sentences {}
    foreach view $views {
        switch -- $view {
            macro {
                lappend sentences "The fully extracted macro is Magic's extraction of the drawn top\
                                   (build/extracted/ulu_fold.spice), wires between the leaves and its\
                                   24 pF of drawn decoupling included; its labelled gate nets gp and\
                                   gn are brought out as ports in a copy for this bench."
            }
            merged {
                lappend sentences "The merged leaves are the sign-off's netlists, core, cmfb and ref\
                                   extracted by Magic with each group of parallel fingers merged into\
                                   one instance with m (build/merged), with the estimated wires of\
                                   spice/ulu_fold.spice between them and its 22 decoupling units\
                                   (24 pF) as schematic cmim."
            }
            default {
                lappend sentences "The leaf-extracted view is core, cmfb and ref as Magic extracts\
                                   them, one instance a finger (build/extracted), with the estimated\
                                   wires of spice/ulu_fold.spice between them and its 22 decoupling\
                                   units (24 pF) as schematic cmim."
            }
        }
    }
    set how [expr {$workers > 1 && [llength $views] > 1 ? "side by side" : "one after the other"}]
    append t [join $sentences " "] " The runs started\
              [clock format $started -format {%Y-%m-%d %H:%M}] and took $seconds s, $how;\
              their folders are under [trim::Relative $dir].\n\n"

    set head "| LO state | ripple to |"
    set rule "|---|---|"
    foreach view $views {
        foreach f $frequencies {
            append head " [dict get $names $view], [measure::Si $f Hz] (dB) |"
            append rule "---|"
        }
    }
    append t "$head\n$rule\n"
    foreach state $states {
        foreach {label key} {"differential IF" diff_db "common-mode IF" cm_db "vdd pin" pin_db} {
            append t "| [dict get {balanced balanced phase_a {phase A}} $state] | $label |"
            foreach view $views {
                foreach f $frequencies {
                    set r [dict get $results $view]
                    if {[dict get $r ok]} {
                        append t " [Db [dict get $r figures $state $f $key]] |"
                    } else {
                        append t " failed |"
                    }
                }
            }
            append t "\n"
        }
    }
    append t "\n"
    set bias {}
    foreach view $views {
        set r [dict get $results $view]
        if {[dict get $r ok]} {
            set f [dict get $r figures]
            lappend bias "[dict get $names $view] [format %.3f [dict get $f balanced supply_ma]] mA\
                          and [format %.3f [dict get $f balanced if_cm_v]] V balanced,\
                          [format %.3f [dict get $f phase_a supply_ma]] mA and\
                          [format %.3f [dict get $f phase_a if_cm_v]] V in phase A"
        }
    }
    set view [lindex $views 0]
    set r [dict get $results $view]
    if {[dict get $r ok]} {
        append t "Over the whole sweep, [dict get $names $view] and balanced:\n\n"
        append t "| frequency | differential IF (dB) | common-mode IF (dB) | vdd pin (dB) |\n"
        append t "|---|---|---|---|\n"
        foreach f $decades {
            set d [dict get $r figures balanced $f]
            append t "| [measure::Si $f Hz] | [Db [dict get $d diff_db]] | [Db [dict get $d cm_db]] |\
                      [Db [dict get $d pin_db]] |\n"
        }
        append t "\n"
        set low [dict get $r figures balanced 1e6 cm_db]
        set high [dict get $r figures balanced 1e8 cm_db]
        append t "At 1 MHz the common-mode IF follows the supply at [Db $low] dB, close to\
                  20 log 0.64 = -3.9 dB, because the CMFB holds the IF common mode at 0.64 vdd.\
                  At 100 MHz it is [Db $high] dB, so a ripple there reaches the IF common mode\
                  [expr {$high > 0 ? "amplified" : "attenuated"}]. The bond wire and the 24 pF of\
                  decoupling resonate near 1 GHz (1 nH with 24 pF), which the vdd pin column shows\
                  there. At 1 and 100 MHz the pin sees\
                  [Db [dict get $r figures balanced 1e6 pin_db]] and\
                  [Db [dict get $r figures balanced 1e8 pin_db]] dB of the source's ripple."
        if {max(abs([dict get $r figures balanced 1e6 pin_db]),
                abs([dict get $r figures balanced 1e8 pin_db])) < 1.0} {
            append t " Behind this bond wire the decoupling does not filter the ripple at either\
                      frequency."
        }
        append t "\n\n"
    }
    if {[llength $bias]} {
        append t "The operating points of the runs (supply current, IF common mode): [join $bias {; }].\n"
    }
    foreach view $views {
        set r [dict get $results $view]
        if {![dict get $r ok]} {
            append t "The [dict get $names $view] run failed and gives no figure:\
                      [dict get $r reason].\n"
        }
    }
    append t "Without mismatch the balanced differential figure is set by the layout's own\
              asymmetry only; the mismatch of a real part can couple more ripple into the\
              differential IF than that row shows.\n"
    return $t
}

proc psrr::main {argv} {
    set opts [dict create -views {macro merged} -corner tt -workers 2]
    foreach {k v} $argv {
        if {$k ni {-views -corner -workers -dir -out}} {
            puts stderr "usage: tclsh bench/psrr.tcl ?-views LIST? ?-corner C? ?-workers N? -dir DIR\
                         -out PAGE"
            return 2
        }
        dict set opts $k $v
    }
    set bad 0
    if {[catch {
        foreach k {-dir -out} {
            if {![dict exists $opts $k]} {
                Fail "$k is missing"
            }
        }
        set corner [dict get $opts -corner]
        trim::corner_conditions $corner
        set dir [file normalize [dict get $opts -dir]]
        set views [dict get $opts -views]
        set workers [dict get $opts -workers]
        if {![string is integer -strict $workers] || $workers < 1} {
            Fail "-workers must be a whole number >= 1, not '$workers'"
        }
        set started [clock seconds]
        set results [dict create]
        set running {}
        foreach view [concat $views {{}}] {
            if {[llength $running] / 2 >= $workers || ($view eq "" && [llength $running])} {
                foreach {done item} $running {
                    if {[catch {finish {*}$item} f]} {
                        dict set results $done [dict create ok 0 reason $f]
                    } else {
                        dict set results $done [dict create ok 1 figures $f]
                    }
                }
                set running {}
            }
            if {$view eq ""} {
                break
            }
            set vdir [file join $dir $view]
            if {[catch {start $view $corner $vdir} chan]} {
                dict set results $view [dict create ok 0 reason $chan]
            } else {
                lappend running $view [list $vdir $chan]
            }
        }
        set seconds [expr {[clock seconds] - $started}]
        set text [page $views $corner $results $started $seconds $workers $dir]
        set out [dict get $opts -out]
        Write $out.tmp $text
        file rename -force $out.tmp $out
        dict for {view r} $results {
            if {![dict get $r ok]} { incr bad }
        }
    } msg]} {
        puts stderr "psrr: $msg"
        return 1
    }
    puts -nonewline $text
    return [expr {$bad > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [psrr::main $::argv]
}
