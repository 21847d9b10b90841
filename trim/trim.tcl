# Production trim of ulu-fold; usage and API with -help.

package require Tcl 8.6
package provide ulufold::trim 1.0
set trim_here [file dirname [file normalize [info script]]]

namespace eval trim {
    variable here $::trim_here
    variable root [file dirname $here]

    # test conditions of the search, and the hold's second RF level
    variable search_temp 27
    variable search_vdd 1.2
    variable prf_low -30
    variable prf_high -20
    variable default_code 8

    # five runs of the search, two of the hold
    variable budget 7
    variable runs 0
}

source [file join $trim_here measure.tcl]
source [file join $trim_here search.tcl]
source [file join $trim_here runs.tcl]

# Step 1: the part at 27 C and 1.2 V with LO 0 dBm at 5.7 GHz, RF -30 dBm at 5.8 GHz (both from
# 50 ohm differential sources) and the 2 kohm IF load, which is bench/mixer.sp. A measurement is
# one transient of it. The IF amplitude and the RF pin amplitude are each one DFT bin of the
# differential pin voltage over 15 to 25 ns, which holds whole periods of RF, LO and IF
# (measure::mixer_figures), and every run reads back the temperature and supply it ran at.
#
# Steps 2 and 3: from 0000 each bit from trim3 down is set, and kept while the IF amplitude is
# no more than 10 dB over the RF pin amplitude. The code found and the next one up are measured
# and the nearer to 10 dB is kept, a tie keeping the lower current (search::run).
proc trim::Search {ctx} {
    variable search_temp
    variable search_vdd
    variable prf_low
    return [search::run [list trim::simulate $ctx search $prf_low $search_temp $search_vdd]]
}

# Step 4 writes the code to the part, so the code is then held at the corner's supply and
# temperature, at -30 and -20 dBm.
proc trim::run_trim {ctx} {
    variable search_temp
    variable search_vdd
    variable prf_low
    variable prf_high
    variable default_code
    variable runs

    # search
    set s [Search $ctx]
    set code [dict get $s code]
    set before [dict get $s runs $default_code]
    set trimmed [dict get $s runs $code]

    # hold; at 27 C and 1.2 V the search's own run of the code is the -30 dBm one
    set htemp [dict get $ctx hold_temp]
    set hvdd [dict get $ctx hold_vdd]
    if {[Same $htemp $search_temp] && [Same $hvdd $search_vdd]} {
        set h30 $trimmed
    } else {
        set h30 [simulate $ctx hold30 $prf_low $htemp $hvdd $code]
    }
    set h20 [simulate $ctx hold20 $prf_high $htemp $hvdd $code]

    # figures
    set f {}
    lappend f code [Num $code %d]
    lappend f range_end [Num [dict get $s range_end] %d]
    lappend f gain_before_db [Num [dict get $before gain_db] %.3f]
    lappend f gain_trimmed_db [Num [dict get $trimmed gain_db] %.3f]
    lappend f gain_db [Num [dict get $h30 gain_db] %.3f]
    lappend f gain_20_db [Num [dict get $h20 gain_db] %.3f]
    lappend f gain_change_db [Num [expr {[dict get $h20 gain_db] - [dict get $h30 gain_db]}] %.3f]
    lappend f power_mw [Num [dict get $h30 power_mw] %.3f]
    lappend f search_temp_c [Num [dict get $trimmed temp_c] %.2f]
    lappend f search_vdd_v [Num [dict get $trimmed vdd_v] %.4f]
    lappend f hold_temp_c [Num [dict get $h30 temp_c] %.2f]
    lappend f hold_vdd_v [Num [dict get $h30 vdd_v] %.4f]
    lappend f runs [Num $runs %d]
    set text ""
    foreach {k v} $f {
        append text "$k = $v\n"
    }
    append text "# [views_line [dict get $ctx netlist]]\n"
    append text "# code [search::bits $code]"
    append text " (searched [join [lmap c [dict get $s order] {search::bits $c}] { }])\n"
    return $text
}

proc trim::main {argv} {
    variable runs
    set runs 0
    if {"-help" in $argv} {
        puts -nonewline [Help]
        return 0
    }
    if {[catch {
        set ctx [context $argv]
        switch -- [dict get $ctx mode] {
            sweep { set text [run_sweep $ctx] }
            hold { set text [run_hold $ctx] }
            default { set text [run_trim $ctx] }
        }
    } msg]} {
        puts stderr "trim: $msg"
        return 1
    }
    puts -nonewline $text
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [trim::main $::argv]
}
