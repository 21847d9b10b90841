# search.tcl -- the 4-bit trim code search of ulu-fold.
#
# MSB first from 0000: for bit 3 down to 0, try code|bit and keep the bit while the measured IF
# amplitude stays at or below the target, 10 dB over the RF pin amplitude of the same run. Then
# take the nearer, in dB to the target, of the result and its upper neighbour (result + 1); a
# tie keeps the result (the lower current). The ends clamp and say so in range_end:
#   - result 1111: no upper neighbour, range_end = 1 (high: the gain is short even at 1111);
#   - result 0000 with 0000 itself above the target: code 0000, range_end = -1 (low);
#   - otherwise range_end = 0.
# No code is measured twice within one search: at most 5 measurements (4 trials, then the
# neighbour, or 0000 itself when every trial was over the target).
#
# API
#   search::run MEASURE ?-target_db DB?  -> dict with keys
#       code       the chosen code (0..15)
#       range_end  -1, 0 or 1
#       result     the code the MSB-first pass ended on
#       order      the codes in the order they were measured
#       runs       dict code -> the measurement dict of that code
#   MEASURE is a command prefix called as {*}MEASURE CODE; it returns a dict holding at least
#   if_v (the IF amplitude) and rf_v (the RF pin amplitude of the same run), in volts; other
#   keys are kept in `runs`. An error from it stops the search and passes through.
#   search::bits CODE                    -> "0101"
#   search::distance_db M ?TARGET_DB?    -> |20 log10(if_v / (rf_v 10^(TARGET_DB/20)))|
#   search::above M ?TARGET_DB?          -> 1 if if_v is over the target

package require Tcl 8.6
package provide ulufold::search 1.0

namespace eval search {
    variable target_db 10.0
}

proc search::bits {code} {
    return [format %04b $code]
}

proc search::Check {m code} {
    foreach k {if_v rf_v} {
        if {![dict exists $m $k] || ![string is double -strict [dict get $m $k]]} {
            return -code error -errorcode {ULUFOLD REFUSED} \
                "refused: the measurement of code [bits $code] gives no $k"
        }
    }
    if {!([dict get $m if_v] > 0) || !([dict get $m rf_v] > 0)} {
        return -code error -errorcode {ULUFOLD REFUSED} \
            "refused: the measurement of code [bits $code] gives a zero amplitude\
             (IF [dict get $m if_v] V, RF [dict get $m rf_v] V)"
    }
}

proc search::target {m {db ""}} {
    variable target_db
    if {$db eq ""} { set db $target_db }
    return [expr {[dict get $m rf_v] * pow(10.0, $db / 20.0)}]
}

proc search::above {m {db ""}} {
    return [expr {[dict get $m if_v] > [target $m $db]}]
}

proc search::distance_db {m {db ""}} {
    return [expr {abs(20.0 * log10([dict get $m if_v] / [target $m $db]))}]
}

proc search::run {measure args} {
    variable target_db
    set db $target_db
    foreach {k v} $args {
        switch -- $k {
            -target_db { set db $v }
            default { return -code error "search::run: unknown option $k" }
        }
    }
    set runs [dict create]
    set order {}
    # Measure a code once; later asks reuse the first measurement.
    set get {{measure code runsVar orderVar} {
        upvar 1 $runsVar runs $orderVar order
        if {![dict exists $runs $code]} {
            set m [{*}$measure $code]
            search::Check $m $code
            dict set runs $code $m
            lappend order $code
        }
        return [dict get $runs $code]
    }}

    set code 0
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        set m [apply $get $measure $trial runs order]
        if {![above $m $db]} {
            set code $trial
        }
    }
    set result $code

    if {$result == 15} {
        set chosen 15
        set range_end 1
    } else {
        set m [apply $get $measure $result runs order]
        if {$result == 0 && [above $m $db]} {
            set chosen 0
            set range_end -1
        } else {
            set up [apply $get $measure [expr {$result + 1}] runs order]
            # nearer by more than rounding; a tie keeps the result
            if {[distance_db $up $db] < [distance_db $m $db] - 1e-9} {
                set chosen [expr {$result + 1}]
            } else {
                set chosen $result
            }
            set range_end 0
        }
    }
    return [dict create code $chosen range_end $range_end result $result order $order runs $runs]
}
