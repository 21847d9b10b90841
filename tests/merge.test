# merge.test -- the project's extraction (layout/merge.tcl) and the kit's m against ng
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root layout merge.tcl]

set fingers [slurp [file join $::cases merge_fingers.spice]]

proc merged {text} {
    return [lindex [merge::netlist $text] 0]
}

proc devices {text} {
    return [lmap line [split $text "\n"] {
        if {![string match X* $line]} continue
        set line
    }]
}

proc param {line key} {
    if {![regexp "\\m$key=(\\S+)" $line -> v]} {
        return ""
    }
    return [merge::value $v]
}

proc count {line} {
    regexp {\mm=(\S+)} $line -> v
    return [expr {[info exists v] ? $v : ""}]
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-6 * abs($b)}]
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        if {[dict get $opts -errorcode] ne {ULUFOLD REFUSED}} {
            return "unexpected error: $msg"
        }
        return $msg
    }
    return "accepted"
}

# known answer: ten 4/0.13 um fingers in a row, odd ones listed with drain and source the other
# way, both outer diffusions (1.36p, 8.68u) on s; by hand d averages 0.38p and 2.38u, s
# (2 x 1.36p + 8 x 0.38p) / 10 = 0.576p and (2 x 8.68u + 8 x 2.38u) / 10 = 3.64u
test merge-1.1 {ten fingers facing both ways: one instance, finger w and l, m = 10, ad and as per net} -body {
    set out [merged $fingers]
    set x0 [lsearch -inline [devices $out] X0*]
    list [lrange $x0 0 5] [near [param $x0 w] 4e-6] [near [param $x0 l] 0.13e-6] [count $x0] \
        [near [param $x0 ad] 0.38e-12] [near [param $x0 pd] 2.38e-6] \
        [near [param $x0 as] 0.576e-12] [near [param $x0 ps] 3.64e-6] [string match *pre_layout=0* $x0]
} -result {{X0 d g s vss sg13_lv_nmos} 1 1 10 1 1 1 1 1}

test merge-1.2 {the dummy beside them stays apart, as Magic wrote it} -body {
    set out [merged $fingers]
    lsearch -inline [devices $out] X10*
} -result {X10 s vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0}

test merge-1.3 {every capacitor, resistor and other device line is kept; two instances of eleven fingers} -body {
    lassign [merge::netlist $fingers] out n groups
    list $n $groups [llength [devices $out]] [regexp -all -line {^Cw\d+ } $out] \
        [string match "*\nX11 g vss cap_cmim l=10u w=10u\n*" $out] [string match "*\nRfloat0 net_1_2 0 1e15\n*" $out] \
        [string match "*\n.ends pair\n" $out]
} -result {11 2 3 2 1 1 1}

test merge-1.4 {the netlist names itself as the project's extraction} -body {
    lindex [split [merged $fingers] "\n"] 0
} -result {* pair, extracted by the project: Magic's parallel fingers merged with m}

# both orders: the merged device faces as its first finger does
test merge-2.1 {fingers in reverse order: the same device} -body {
    set lines [split [string trimright $fingers "\n"] "\n"]
    set devs [lrange $lines 2 11]
    set text [join [concat [lrange $lines 0 1] [lreverse $devs] [lrange $lines 12 end]] "\n"]
    set x9 [lsearch -inline [devices [merged $text]] X9*]
    list [lrange $x9 1 3] [count $x9] [near [param $x9 ad] 0.38e-12] [near [param $x9 as] 0.576e-12]
} -result {{d g s} 10 1 1}

test merge-2.2 {a flipped finger first: drain on s, so ad and as exchange} -body {
    set lines [split [string trimright $fingers "\n"] "\n"]
    set text [join [concat [lrange $lines 0 1] [lrange $lines 3 3] [lrange $lines 2 2] [lrange $lines 4 end]] "\n"]
    set x1 [lsearch -inline [devices [merged $text]] X1*]
    list [lrange $x1 1 3] [count $x1] [near [param $x1 ad] 0.576e-12] [near [param $x1 ps] 2.38e-6]
} -result {{s g d} 10 1 1}

test merge-2.3 {another w, l, gate or bulk is another instance} -body {
    set out [merged [string map {"X3 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u"
        "X3 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=3u"
        "X5 s g d vss" "X5 s g2 d vss" "X7 s g d vss" "X7 s g d d"} $fingers]]
    lmap line [devices $out] { list [lindex $line 0] [count $line] }
} -result {{X0 7} {X3 {}} {X5 {}} {X7 {}} {X10 {}} {X11 {}}}

# missing or garbled input
test merge-3.1 {a netlist that is not Magic's extraction is refused} -body {
    refusal { merge::netlist [string map {"extracted by Magic" "by hand"} $fingers] }
} -result {the first line is '* pair, by hand', not '* CELL, extracted by Magic'}

test merge-3.2 {an instance that already has m is refused} -body {
    refusal { merge::netlist [string map {"l=0.13u pre_layout=0\nX10" "l=0.13u pre_layout=0 m=2\nX10"} $fingers] }
} -result {line 12: X9 already has m=, which Magic never writes}

test merge-3.3 {a garbled number or a missing junction area is refused} -body {
    list [refusal { merge::netlist [string map {"X4 d g s vss sg13_lv_nmos ad=0.38p" "X4 d g s vss sg13_lv_nmos ad=0.38q"} $fingers] }] \
        [refusal { merge::netlist [string map {"X6 d g s vss sg13_lv_nmos ad=0.38p " "X6 d g s vss sg13_lv_nmos "} $fingers] }]
} -result {{'0.38q' is not a number} {line 9: X6 has no ad}}

test merge-3.4 {the command fails on a missing file and writes nothing} -body {
    set out [file join $::scratch none.spice]
    set rc [catch {exec [info nameofexecutable] [file join $::root layout merge.tcl] \
        [file join $::scratch missing.spice] $out} msg]
    list $rc [file exists $out]
} -result {1 0}

# the kit's model: ten one-finger instances and one m = 10 instance are the same device, one ng = 10
# instance is not (tt, Vgs = Vds = 0.6 V, Cgg at 5.8 GHz)
proc run_fingers {} {
    set dir [file join $::scratch fingers]
    file delete -force $dir
    file mkdir $dir
    set body [split [slurp [file join $::cases fingers_m_ng.sp]] "\n"]
    spit [file join $dir run.sp] "[lindex $body 0]\n[trim::corner_header tt 0][join [lrange $body 1 end] \n]"
    spit [file join $dir .spiceinit] [trim::spiceinit [dict create base $dir signoff 0]]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b run.sp >& run.log}]
    cd $here
    set log [slurp [file join $dir run.log]]
    if {$failed} {
        error "ngspice failed (see [file join $dir run.log])"
    }
    set f [dict create]
    foreach name {id_fingers id_m id_ng cgg_fingers cgg_m cgg_ng} {
        if {![regexp -line "^$name = (\\S+)$" $log -> v] || ![string is double -strict $v]} {
            error "no $name in [file join $dir run.log]"
        }
        dict set f $name $v
    }
    return $f
}

test merge-4.1 {m = 10 gives the fingers' drain current and Cgg to six digits; ng = 10 gives 30 % less Cgg} -constraints {ngspice kit} -body {
    set f [run_fingers]
    dict with f {}
    list [near $id_m $id_fingers] [near $cgg_m $cgg_fingers] \
        [expr {$cgg_fingers > 40e-15 && $cgg_fingers < 60e-15}] \
        [expr {abs($id_ng / $id_fingers - 1) < 0.01}] [expr {$cgg_ng < 0.8 * $cgg_fingers}]
} -result {1 1 1 1 1}

cleanup_scratch
cleanupTests
