# Magic's extraction with identical parallel fingers merged into one kit instance with m

package require Tcl 8.6

namespace eval merge {
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable suffix {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc merge::Fail {msg} {
    return -code error -errorcode {ULUFOLD REFUSED} $msg
}

proc merge::value {text} {
    variable suffix
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> num unit]} {
        Fail "'$text' is not a number"
    }
    if {$unit eq ""} {
        return [expr {double($num)}]
    }
    return [expr {$num * [dict get $suffix [string tolower $unit]]}]
}

# One MOS line as a dict (name d g s b model params), or "" for any other line
proc merge::Parse {line n} {
    variable mos
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
        || [lindex $words 5] ni $mos} {
        return ""
    }
    lassign $words name d g s b model
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key v]} {
            Fail "line $n: '$word' is not key=value"
        }
        dict set params $key $v
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $params $key]} {
            Fail "line $n: $name has no $key"
        }
        value [dict get $params $key]
    }
    foreach key {m ng nf} {
        if {[dict exists $params $key]} {
            Fail "line $n: $name already has $key=, which Magic never writes"
        }
    }
    return [dict create name $name d $d g $g s $s b $b model $model params $params]
}

# Same model, w, l, gate, bulk, pair of drain and source nets, and any other parameter
proc merge::Key {dev} {
    set rest [dict remove [dict get $dev params] ad pd as ps]
    set pair [lsort [list [dict get $dev d] [dict get $dev s]]]
    return [list [dict get $dev model] [dict get $dev g] [dict get $dev b] $pair \
        [lsort -stride 2 -index 0 $rest]]
}

proc merge::Number {x} {
    return [format %.6g $x]
}

# The group's device, oriented as its first finger; a finger that faces the other way adds its
# drain junction to the source side and its source junction to the drain side.
proc merge::Merged {fingers} {
    set first [lindex $fingers 0]
    set d [dict get $first d]
    set m [llength $fingers]
    if {$m == 1} {
        return ""
    }
    array set sum {ad 0.0 pd 0.0 as 0.0 ps 0.0}
    foreach f $fingers {
        set map [expr {[dict get $f d] eq $d ? {ad ad pd pd as as ps ps} : {ad as pd ps as ad ps pd}}]
        foreach {from to} $map {
            set sum($to) [expr {$sum($to) + [value [dict get $f params $from]]}]
        }
    }
    set p [dict get $first params]
    foreach key {ad pd as ps} {
        dict set p $key [Number [expr {$sum($key) / $m}]]
    }
    dict set p m $m
    set words [list [dict get $first name] $d [dict get $first g] [dict get $first s] \
        [dict get $first b] [dict get $first model]]
    dict for {key v} $p {
        lappend words $key=$v
    }
    return [join $words " "]
}

# The whole netlist: returns {text fingers instances}
proc merge::netlist {text} {
    set lines [split [string trimright $text "\n"] "\n"]
    if {![regexp {^\* (\S+), extracted by Magic$} [lindex $lines 0] -> cell]} {
        Fail "the first line is '[lindex $lines 0]', not '* CELL, extracted by Magic'"
    }

    # continuation lines joined
    set joined {}
    foreach line $lines {
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set out [list "* $cell, extracted by the project: Magic's parallel fingers merged with m"]
    set groups [dict create]
    set slot [dict create]
    set fingers 0
    set n 1
    foreach line [lrange $joined 1 end] {
        incr n
        set dev [Parse $line $n]
        if {$dev eq ""} {
            lappend out $line
            continue
        }
        incr fingers
        set key [Key $dev]
        if {![dict exists $groups $key]} {
            dict set slot $key [llength $out]
            lappend out $line
        }
        dict lappend groups $key $dev
    }
    dict for {key members} $groups {
        set line [Merged $members]
        if {$line ne ""} {
            lset out [dict get $slot $key] $line
        }
    }
    return [list "[join $out \n]\n" $fingers [dict size $groups]]
}

proc merge::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge.tcl MAGIC_NETLIST OUT"
        return 2
    }
    lassign $argv in out
    if {[catch {
        set fh [open $in r]
        set text [read $fh]
        close $fh
        lassign [netlist $text] merged fingers devices
        set fh [open $out.tmp w]
        puts -nonewline $fh $merged
        close $fh
        file rename -force $out.tmp $out
    } msg]} {
        puts stderr "merge: $in: $msg"
        return 1
    }
    puts "merge: $fingers fingers of $in as $devices instances in $out"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [merge::main $::argv]
}
