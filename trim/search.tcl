# The 4-bit trim code search, MSB first on the IF amplitude.

package require Tcl 8.6
package provide ulufold::search 1.0

namespace eval search {
    variable target_db 10.0
}

proc search::bits {code} {
    return [format %04b $code]
}

# MEASURE must give if_v and rf_v of one run, both positive.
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

# target: TARGET_DB (10 dB) over the RF pin amplitude of the same run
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

    # MSB first: keep a bit while the IF stays at or below the target
    set code 0
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        set m [apply $get $measure $trial runs order]
        if {![above $m $db]} {
            set code $trial
        }
    }
    set result $code

    # Clamp at the ends and say so: 1111 has no upper neighbour, and 0000 over the target is
    # as low as the current goes.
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
            # nearer by more than rounding; a tie keeps the result, the lower current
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
