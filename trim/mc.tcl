# Production trim over mismatch seeds, and the record page of its results.
package require Tcl 8.6
set mc_here [file dirname [file normalize [info script]]]
source [file join $mc_here trim.tcl]

namespace eval mc {
    variable here $::mc_here
    variable root [file dirname $here]
    variable gain_min 9.5
    variable gain_max 10.5
    variable power_max 4.6
    variable keys {code range_end gain_before_db gain_trimmed_db power_mw runs}
    variable queue {}
    variable active 0
    variable workers 4
    variable finished 0
}

proc mc::Fail {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} $msg
}

# Tcl takes nan and inf for doubles, so both are refused here.
proc mc::finite {v} {
    return [expr {[string is double -strict $v] && $v == $v && abs($v) < 1e300}]
}

# The figures of one trim call's output; refuses output that is not a whole trim result.
proc mc::parse_trim {text} {
    variable keys
    set f [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> k v]} {
            if {[dict exists $f $k]} {
                Fail "the output gives $k twice"
            }
            dict set f $k $v
        } elseif {[regexp {^# (core \S+, cmfb \S+, ref \S+)$} $line -> views]} {
            dict set f views $views
        }
    }
    foreach k $keys {
        if {![dict exists $f $k]} {
            Fail "the output has no $k"
        }
        if {![finite [dict get $f $k]]} {
            Fail "$k is '[dict get $f $k]', not a number"
        }
    }
    foreach k {code range_end runs} {
        if {![string is integer -strict [dict get $f $k]]} {
            Fail "$k is '[dict get $f $k]', not a whole number"
        }
    }
    if {[dict get $f code] < 0 || [dict get $f code] > 15} {
        Fail "code [dict get $f code] is outside 0 to 15"
    }
    if {![dict exists $f views]} {
        Fail "the output does not say which views it simulated"
    }
    return $f
}

# Why a call failed: its `trim:` line, else its last line, else the exit status alone.
proc mc::failure_reason {errtext status} {
    set last ""
    foreach line [split $errtext "\n"] {
        set line [string trim $line]
        if {[string match "trim: *" $line]} {
            return [string range $line 6 end]
        }
        if {$line ne ""} {
            set last $line
        }
    }
    if {$last ne ""} {
        return $last
    }
    return "exit status $status with no message"
}

# n, min, max, spread, mean and sample standard deviation of a list of numbers.
proc mc::stats {values} {
    set n [llength $values]
    if {$n < 2} {
        Fail "a spread needs two values at least, not $n"
    }
    foreach v $values {
        if {![finite $v]} {
            Fail "'$v' is not a number"
        }
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values {
        set squares [expr {$squares + ($v - $mean) ** 2}]
    }
    set lo [tcl::mathfunc::min {*}$values]
    set hi [tcl::mathfunc::max {*}$values]
    return [dict create n $n min $lo max $hi spread [expr {$hi - $lo}] mean $mean \
                sigma [expr {sqrt($squares / ($n - 1))}]]
}

proc mc::Write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc mc::seed_dir {dir seed} {
    return [file join $dir [format seed%02d $seed]]
}

# Seed calls, at most `workers` at once; each writes trim.txt, trim.err and status.txt.
proc mc::run_seeds {corner seeds workers dir netlist} {
    variable queue
    variable active
    variable finished
    set queue {}
    foreach seed $seeds {
        lappend queue [list $corner $seed $dir $netlist]
    }
    set active 0
    set finished 0
    for {set i 0} {$i < $workers && [llength $queue]} {incr i} {
        Next
    }
    while {$active > 0} {
        vwait mc::finished
    }
}

proc mc::Next {} {
    variable queue
    variable active
    variable here
    if {[llength $queue] == 0} {
        return
    }
    lassign [lindex $queue 0] corner seed dir netlist
    set queue [lrange $queue 1 end]
    set sdir [seed_dir $dir $seed]
    file delete -force $sdir
    file mkdir $sdir
    set cmd [list [info nameofexecutable] [file join $here trim.tcl] -corner $corner -seed $seed \
                 -netlist $netlist -dir $sdir 2> [file join $sdir trim.err]]
    set chan [open |$cmd r]
    fconfigure $chan -blocking 0
    incr active
    fileevent $chan readable [list mc::Readable $chan $sdir [clock seconds] ""]
}

proc mc::Readable {chan sdir start text} {
    variable active
    variable finished
    append text [read $chan]
    if {![eof $chan]} {
        fileevent $chan readable [list mc::Readable $chan $sdir $start $text]
        return
    }
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    Write [file join $sdir trim.txt] $text
    Write [file join $sdir status.txt] "status = $status\nseconds = [expr {[clock seconds] - $start}]\n"
    incr active -1
    incr finished
    Next
}

proc mc::Read {path} {
    return [measure::read_text $path file]
}

# run.txt of a record: started, finished, workers, netlist and its leaf views
proc mc::run_info {dir} {
    set info [dict create]
    foreach line [split [Read [file join $dir run.txt]] "\n"] {
        if {[regexp {^(\w+) = (.*)$} $line -> k v]} {
            dict set info $k $v
        }
    }
    foreach k {started finished workers netlist views} {
        if {![dict exists $info $k]} {
            Fail "[file join $dir run.txt] has no $k"
        }
    }
    return $info
}

proc mc::Status {sdir} {
    set f [dict create]
    foreach line [split [Read [file join $sdir status.txt]] "\n"] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> k v]} {
            dict set f $k $v
        }
    }
    foreach k {status seconds} {
        if {![dict exists $f $k]} {
            Fail "[file join $sdir status.txt] has no $k"
        }
    }
    return $f
}

# One seed: {ok 1 figures...} or {ok 0 reason ...}, never missing.
proc mc::seed_result {dir seed} {
    set sdir [seed_dir $dir $seed]
    if {![file isdirectory $sdir]} {
        return [dict create ok 0 reason "not run (no folder [file tail $sdir])"]
    }
    if {[catch {Status $sdir} st]} {
        return [dict create ok 0 reason "did not finish: $st"]
    }
    if {[dict get $st status] != 0} {
        set err ""
        catch {set err [Read [file join $sdir trim.err]]}
        return [dict create ok 0 seconds [dict get $st seconds] \
                    reason [failure_reason $err [dict get $st status]]]
    }
    if {[catch {parse_trim [Read [file join $sdir trim.txt]]} f]} {
        return [dict create ok 0 seconds [dict get $st seconds] reason "unread output: $f"]
    }
    if {[catch {dict get [run_info $dir] views} views]} {
        return [dict create ok 0 seconds [dict get $st seconds] reason $views]
    }
    if {[dict get $f views] ne $views} {
        return [dict create ok 0 seconds [dict get $st seconds] \
                    reason "simulated [dict get $f views], not the record's $views"]
    }
    return [dict merge $f [dict create ok 1 seconds [dict get $st seconds]]]
}

proc mc::Figure {x} {
    return [format %.2f $x]
}

proc mc::Minutes {seconds} {
    return [format %.0f [expr {$seconds / 60.0}]]
}

proc mc::page {corner seeds dir} {
    variable gain_min
    variable gain_max
    variable power_max
    set info [run_info $dir]
    set first [lindex $seeds 0]
    set last [lindex $seeds end]

    set rows ""
    set before {}
    set after {}
    set outside {}
    set failed {}
    set inside 0
    set times {}
    set powers {}
    set hot {}
    foreach seed $seeds {
        set r [seed_result $dir $seed]
        if {[dict exists $r seconds]} {
            lappend times [dict get $r seconds]
        }
        if {![dict get $r ok]} {
            lappend failed "seed $seed ([dict get $r reason])"
            append rows "| $seed | failed | | | | | | [dict get $r reason] |\n"
            continue
        }
        set g [dict get $r gain_trimmed_db]
        lappend before [dict get $r gain_before_db]
        lappend after $g
        set note ""
        if {$g < $gain_min || $g > $gain_max} {
            set side [expr {$g < $gain_min ? "under" : "over"}]
            set note "$side [format %g [expr {$g < $gain_min ? $gain_min : $gain_max}]] dB"
            lappend outside "seed $seed at [Figure $g] dB"
        } else {
            incr inside
        }
        set power [dict get $r power_mw]
        lappend powers $power
        if {$power > $power_max} {
            lappend hot "seed $seed at [format %.3f $power] mW"
            set note [string trimleft "$note, power over [format %g $power_max] mW" ", "]
        }
        if {[dict get $r range_end] != 0} {
            set end [expr {[dict get $r range_end] > 0 ? "top" : "bottom"}]
            set note [string trimleft "$note, clamped at the $end of the range" ", "]
        }
        append rows "| $seed | [search::bits [dict get $r code]] | [Figure [dict get $r gain_before_db]] |"
        append rows " [Figure $g] | [format %.3f [dict get $r power_mw]] | [dict get $r range_end] |"
        append rows " [dict get $r runs] | $note |\n"
    }
    set total [llength $seeds]
    set measured [llength $after]

    set t "# Trim over mismatch, corner $corner\n\n"
    append t "Generated by `make mc` (trim/mc.tcl); do not edit by hand.\n\n"
    append t "The production trim (trim/trim.tcl -corner $corner -seed N) was run on the\
              $total mismatch samples of seeds $first to $last, started [dict get $info started] and\
              finished [dict get $info finished], [dict get $info workers] calls at a time. Every\
              seed is the kit's mismatch MOS sections with .option seed=N at process $corner,\
              27 C and 1.2 V, and every call searches and holds the code there, so the gain after\
              trim is gain_trimmed_db and the power is taken at the trimmed code with RF at -30 dBm.\n\n"
    set views [dict create {*}[string map {, {}} [dict get $info views]]]
    append t "[trim::leaves_sentence $views] The estimated wire loads of spice/ulu_fold.spice\
              join them, with its 22 decoupling units as schematic cmim, so this is not the fully\
              extracted macro. All seeds ran on one copy of the netlist,\
              [trim::Relative [file join $dir [file tail [dict get $info netlist]]]].\n\n"

    if {$measured >= 2} {
        set sb [stats $before]
        set sa [stats $after]
        append t "| gain (dB) | before trim (code 1000) | after trim |\n|---|---|---|\n"
        append t "| seeds measured | $measured of $total | $measured of $total |\n"
        foreach {label key} {minimum min maximum max "spread (max - min)" spread mean mean
                             "sigma (sample)" sigma} {
            append t "| $label | [Figure [dict get $sb $key]] | [Figure [dict get $sa $key]] |\n"
        }
        set b_in 0
        foreach g $before {
            if {$g >= $gain_min && $g <= $gain_max} { incr b_in }
        }
        append t "| within [format %g $gain_min] to [format %g $gain_max] dB | $b_in of $total\
                  | $inside of $total |\n\n"
    } else {
        append t "Fewer than two seeds gave figures, so no spread is given.\n\n"
    }

    append t "$inside of $total trimmed parts land within [format %g $gain_min] to\
              [format %g $gain_max] dB, the limit of gain_trimmed."
    if {[llength $outside]} {
        append t " Outside it: [join $outside {, }]."
    }
    if {[llength $failed]} {
        set verb [expr {[llength $failed] == 1 ? "call failed and gives" : "calls failed and give"}]
        append t " [llength $failed] of $total $verb no figure: [join $failed {; }]."
    }
    if {[llength $powers] >= 2} {
        set sp [stats $powers]
        append t " The supply power after trim is [format %.3f [dict get $sp min]] to\
                  [format %.3f [dict get $sp max]] mW (mean [format %.3f [dict get $sp mean]] mW)."
        if {[llength $hot]} {
            append t " [llength $hot] of $total parts draw more than the [format %g $power_max] mW\
                      of the power row, which sign-off judges on the part without mismatch:\
                      [join $hot {, }]."
        } else {
            append t " Every part draws at most the [format %g $power_max] mW of the power row."
        }
    }
    if {[llength $times]} {
        set sum 0
        foreach s $times { incr sum $s }
        append t " A call took [Minutes [tcl::mathfunc::min {*}$times]] to\
                  [Minutes [tcl::mathfunc::max {*}$times]] min\
                  (mean [Minutes [expr {$sum / double([llength $times])}]] min)."
    }
    append t "\n\n"

    append t "| seed | code | gain before trim (dB) | gain after trim (dB) | power (mW) | range_end |\
              runs | note |\n|---|---|---|---|---|---|---|---|\n"
    append t $rows
    return $t
}

proc mc::Usage {} {
    return "usage: tclsh trim/mc.tcl -corner C -first N -last M ?-workers W? -dir DIR -out PAGE ?-page?"
}

proc mc::main {argv} {
    variable root
    set opts [dict create -workers 4 -page 0]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set k [lindex $argv $i]
        switch -- $k {
            -page { dict set opts -page 1 }
            -corner - -first - -last - -workers - -dir - -out {
                incr i
                if {$i >= [llength $argv]} {
                    puts stderr "mc: $k needs a value\n[Usage]"
                    return 2
                }
                dict set opts $k [lindex $argv $i]
            }
            default {
                puts stderr "mc: unknown argument '$k'\n[Usage]"
                return 2
            }
        }
    }
    foreach k {-corner -first -last -dir -out} {
        if {![dict exists $opts $k]} {
            puts stderr "mc: $k is missing\n[Usage]"
            return 2
        }
    }
    if {[catch {
        dict with opts {}
        foreach {name v} [list -first ${-first} -last ${-last} -workers ${-workers}] {
            if {![string is integer -strict $v] || $v < 1} {
                Fail "$name must be a whole number >= 1, not '$v'"
            }
        }
        if {${-last} < ${-first}} {
            Fail "-last ${-last} is below -first ${-first}"
        }
        trim::corner_conditions ${-corner}
        set seeds {}
        for {set s ${-first}} {$s <= ${-last}} {incr s} {
            lappend seeds $s
        }
        set dir [file normalize ${-dir}]
        if {!${-page}} {
            # One copy of the netlist for every seed, so that a re-extraction during the run
            # cannot split the record over two layouts.
            file mkdir $dir
            set netlist [trim::join_view merged $dir]
            set views [trim::leaf_views $netlist]
            dict for {leaf view} $views {
                if {$view ne "merged"} {
                    Fail "$leaf in $netlist is not the project's extraction"
                }
            }
            set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M"]
            run_seeds ${-corner} $seeds ${-workers} $dir $netlist
            Write [file join $dir run.txt] [join [list "started = $started" \
                "finished = [clock format [clock seconds] -format {%Y-%m-%d %H:%M}]" \
                "workers = ${-workers}" "netlist = $netlist" \
                "views = [join [lmap {l v} $views {list $l $v}] {, }]"] \n]\n
        }
        set text [page ${-corner} $seeds $dir]
        set tmp ${-out}.tmp
        Write $tmp $text
        file rename -force $tmp ${-out}
        set bad 0
        foreach seed $seeds {
            if {![dict get [seed_result $dir $seed] ok]} { incr bad }
        }
    } msg]} {
        puts stderr "mc: $msg"
        return 1
    }
    puts -nonewline $text
    if {$bad} {
        puts stderr "mc: $bad of [llength $seeds] seeds failed; the page lists them"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [mc::main $::argv]
}
