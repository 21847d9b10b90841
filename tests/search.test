# search.test -- the MSB-first code search on fake amplitudes

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A fake measurement: gains in dB by code (a list of 16); RF pin amplitude 10 mV unless rfs
# (a list of 16) is given. Counts each call in ::calls.
proc fake {gains rfs code} {
    dict incr ::calls $code
    set rf [expr {$rfs eq "" ? 0.01 : [lindex $rfs $code]}]
    return [dict create if_v [expr {$rf * pow(10.0, [lindex $gains $code] / 20.0)}] rf_v $rf \
                gain_db [lindex $gains $code]]
}

proc search_on {gains {rfs ""}} {
    set ::calls [dict create]
    return [search::run [list fake $gains $rfs]]
}

proc summary {s} {
    list code [search::bits [dict get $s code]] range_end [dict get $s range_end] \
        order [lmap c [dict get $s order] {search::bits $c}]
}

proc linear {a step} {
    set out {}
    for {set c 0} {$c < 16} {incr c} {
        lappend out [expr {$a + $step * $c}]
    }
    return $out
}

test search-1.1 {gain rising with code: bits kept while at or below 10 dB; lower picked} -body {
    # 8.0 dB + 0.27 dB a code: 0111 gives 9.89 dB, 1000 gives 10.16 dB
    summary [search_on [linear 8.0 0.27]]
} -result {code 0111 range_end 0 order {1000 0100 0110 0111}}

test search-1.2 {the neighbour comparison picks the upper neighbour when it is nearer} -body {
    # 0100 at 9.80 dB, 0101 at 10.05 dB: 0.20 dB under against 0.05 dB over
    summary [search_on [linear 8.8 0.25]]
} -result {code 0101 range_end 0 order {1000 0100 0110 0101}}

test search-1.3 {the neighbour comparison picks the lower (the result) when it is nearer} -body {
    # 0100 at 9.95 dB, 0101 at 10.20 dB
    summary [search_on [linear 8.95 0.25 ]]
} -result {code 0100 range_end 0 order {1000 0100 0110 0101}}

test search-1.4 {the upper neighbour is measured only when not measured already} -body {
    # result 0111 (odd): its neighbour 1000 was the first trial
    set s [search_on [linear 8.0 0.27]]
    list [llength [dict get $s order]] [dict values $::calls]
} -result {4 {1 1 1 1}}

test search-1.5 {an odd result whose neighbour is new is measured once more} -body {
    # 0.25 dB a code, 10 dB between 0101 (9.96) and 0110 (10.21)
    set s [search_on [linear 8.71 0.25]]
    list [summary $s] [dict values $::calls]
} -result {{code 0101 range_end 0 order {1000 0100 0110 0101}} {1 1 1 1}}

test search-1.6 {result 0101 kept with bit 0: the neighbour 0110 was a trial} -body {
    summary [search_on [linear 8.70 0.25]]
} -result {code 0101 range_end 0 order {1000 0100 0110 0101}}

test search-1.7 {a tie in dB keeps the result (the lower current)} -body {
    # 0100 at 9.9 dB and 0101 at 10.1 dB: both 0.1 dB away
    set g [linear 8.9 0.25]
    lset g 4 9.9
    lset g 5 10.1
    summary [search_on $g]
} -result {code 0100 range_end 0 order {1000 0100 0110 0101}}

test search-1.8 {gain falling with code: the search trusts a rising slope and ends at 1111} -body {
    summary [search_on [linear 12.0 -0.27]]
} -result {code 1111 range_end 1 order {1000 1100 1110 1111}}

test search-1.9 {the target comes from each run's own RF pin amplitude} -body {
    # IF amplitude fixed at 31.6 mV; RF pin amplitude falling with code, so gain rises
    set rfs {}
    set g {}
    for {set c 0} {$c < 16} {incr c} {
        set rf [expr {0.0316 / pow(10.0, (8.0 + 0.27 * $c) / 20.0)}]
        lappend rfs $rf
        lappend g [expr {20 * log10(0.0316 / $rf)}]
    }
    summary [search_on $g $rfs]
} -result {code 0111 range_end 0 order {1000 0100 0110 0111}}

test search-2.1 {always below the target: clamp at 1111, range_end high} -body {
    summary [search_on [linear 5.0 0.1]]
} -result {code 1111 range_end 1 order {1000 1100 1110 1111}}

test search-2.2 {always above the target: clamp at 0000, range_end low} -body {
    set s [search_on [linear 11.0 0.1]]
    list [summary $s] [dict values $::calls]
} -result {{code 0000 range_end -1 order {1000 0100 0010 0001 0000}} {1 1 1 1 1}}

test search-2.3 {0000 under the target, 0001 over it: the nearer of the two, not a clamp} -body {
    list [summary [search_on [linear 9.9 0.3]]] [summary [search_on [linear 9.7 0.4]]]
} -result {{code 0000 range_end 0 order {1000 0100 0010 0001 0000}} {code 0001 range_end 0 order {1000 0100 0010 0001 0000}}}

test search-2.4 {1110 under the target (9.78 dB), 1111 over it (10.05 dB): the nearer, range_end 0} -body {
    summary [search_on [linear 6.0 0.27]]
} -result {code 1111 range_end 0 order {1000 1100 1110 1111}}

test search-2.5 {every 10 dB crossing of a rising gain: the nearest code, at most 5 runs} -body {
    set bad {}
    for {set k 0} {$k <= 200} {incr k} {
        set a [expr {5.5 + 0.03 * $k}]
        set g [linear $a 0.3]
        set s [search_on $g]
        # the nearest code in dB, the lower of a tie, clamped at the ends
        set best 0
        for {set c 1} {$c < 16} {incr c} {
            if {abs([lindex $g $c] - 10.0) < abs([lindex $g $best] - 10.0) - 1e-6} {
                set best $c
            }
        }
        set expect_end [expr {[lindex $g 15] <= 10.0 ? 1 : [lindex $g 0] > 10.0 ? -1 : 0}]
        if {[dict get $s code] != $best || [dict get $s range_end] != $expect_end
            || [llength [dict get $s order]] > 5
            || [tcl::mathfunc::max {*}[dict values $::calls]] > 1} {
            lappend bad [list $a [summary $s] best $best]
        }
    }
    set bad
} -result {}

test search-3.1 {a failed measurement stops the search and passes through} -body {
    set ::calls [dict create]
    set n 0
    proc failing {code} {
        if {$code == 4} {
            return -code error -errorcode {ULUFOLD REFUSED} "refused: the run of code 0100 stopped early"
        }
        return [fake [linear 8.0 0.27] "" $code]
    }
    list [catch {search::run failing} msg opts] $msg [dict get $opts -errorcode] [dict keys $::calls]
} -result {1 {refused: the run of code 0100 stopped early} {ULUFOLD REFUSED} 8}

test search-3.2 {a measurement with no amplitude or a zero one is refused} -body {
    proc empty {code} { return [dict create if_v 0.0 rf_v 0.01] }
    proc missing {code} { return [dict create gain_db 10] }
    list [catch {search::run empty} a] $a [catch {search::run missing} b] $b
} -result {1 {refused: the measurement of code 1000 gives a zero amplitude (IF 0.0 V, RF 0.01 V)} 1 {refused: the measurement of code 1000 gives no if_v}}

test search-3.3 {the cache lives within one search only} -body {
    set g [linear 8.0 0.27]
    set ::calls [dict create]
    search::run [list fake $g ""]
    search::run [list fake $g ""]
    dict get $::calls 8
} -result 2

test search-3.4 {the measurements are kept by code, with whatever the callback returned} -body {
    set s [search_on [linear 8.0 0.27]]
    format %.2f [dict get [dict get $s runs] 8 gain_db]
} -result 10.16

cleanup_scratch
cleanupTests
