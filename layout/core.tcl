# ulu-fold core, drawn in batch Magic with the sizes of build/xschem/

drc off
units microns
set root [pwd]
set out $root/build/layout
file mkdir $out

# device sizes from the schematics
proc readsizes {cell} {
    global root sizes
    set f [open $root/build/xschem/$cell.spice]
    foreach line [split [read $f] \n] {
        if {![regexp {^X(\S+)\s.*\s(\S+)\s+w=} $line -> name model]} continue
        set words [regexp -all -inline {\S+} $line]
        dict set sizes($cell,$name) model $model
        dict set sizes($cell,$name) nodes [lrange $words 1 [lsearch -exact $words $model]-1]
        foreach {- key value} [regexp -all -inline {\m(w|l|ng|m)=([0-9.eE+-]+)u?} $line] {
            dict set sizes($cell,$name) $key $value
        }
    }
    close $f
}
foreach cell {gm quad ifload} { readsizes $cell }

proc param {cell name key} {
    global sizes
    if {![info exists sizes($cell,$name)]} { error "$name not in $cell.spice" }
    if {[dict exists $sizes($cell,$name) m] && [dict get $sizes($cell,$name) m] != 1} {
        error "$cell $name: draw m > 1 as separate instances"
    }
    if {$key eq "ng" && ![dict exists $sizes($cell,$name) ng]} { return 1 }
    return [dict get $sizes($cell,$name) $key]
}

# geometry helpers (um, on the 5 nm grid)
proc snap {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]]um [snap [expr {min($y1,$y2)}]]um \
        [snap [expr {max($x1,$x2)}]]um [snap [expr {max($y1,$y2)}]]um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1,$x2) - $w/2}] [expr {$y - $w/2}] [expr {max($x1,$x2) + $w/2}] [expr {$y + $w/2}]
}
proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y1,$y2) - $w/2}] [expr {$x + $w/2}] [expr {max($y1,$y2) + $w/2}]
}

# via n joins metal n and metal n+1, and via 5 is TopVia1 to TopMetal1
proc via {n x y} {
    set lo metal$n
    set hi metal[expr {$n + 1}]
    if {$n == 5} {
        rect metal5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
        rect metal6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
        rect via5 [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]
        return
    }
    rect $lo [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect $hi [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via$n [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc stack {from to x y} { for {set n $from} {$n < $to} {incr n} { via $n $x $y } }

# generated cells and their bounding boxes
proc gen {device args} {
    global bbox
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    if {![info exists bbox($cell)]} {
        # loading a new cell here would leave the floorplan's edit cell
        if {[info exists ::drawing]} { error "$device generated after the floorplan started" }
        load $cell
        select top cell
        set bbox($cell) [box values]
    }
    return $cell
}
proc place {cell x y name} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    identify $name
}

# MOS unit, the generator's w one finger, pitch from a one- and a two-finger cell
proc mosunit {model fw l nf} {
    global bbox
    set fw [snap $fw]
    set opts {conn_gates 1 viagate 0 viasrc 0 viadrn 0}
    set one [gen $model w $fw l $l nf 1 {*}$opts]
    set two [gen $model w $fw l $l nf 2 {*}$opts]
    set cell [gen $model w $fw l $l nf $nf {*}$opts]
    set pitch [expr {([lindex $bbox($two) 2] - [lindex $bbox($one) 2]) * 2}]
    return [list $cell $pitch $fw $nf]
}

# Unit kinds in a row:
#   mos CELLINFO NAME {d g s}     fingers split over sources and drains, strapped here
#   res CELL NAME {top bottom}    rppd standing upright, terminals at its ends
# Tracks (metal3) run above and below the row; every terminal rises in metal2 to its track.
set lane 0.5
set gap 0.8
set pitch_track 0.8

proc unitwidth {unit} {
    global bbox lane gap
    lassign $unit kind info
    set cell [expr {$kind eq "mos" ? [lindex $info 0] : $info}]
    set hw [lindex $bbox($cell) 2]
    return [expr {2 * ($hw + $lane) + $gap}]
}
proc unithalf {unit} {
    global bbox
    lassign $unit kind info
    set cell [expr {$kind eq "mos" ? [lindex $info 0] : $info}]
    return [lindex $bbox($cell) 3]
}

proc rowhalf {units} {
    set hh 0
    foreach u $units { set hh [expr {max($hh, [unithalf $u])}] }
    return [expr {$hh + 2.0}]
}
proc rowheight {units top bottom} {
    global pitch_track
    return [expr {2 * [rowhalf $units] + ([llength $top] + [llength $bottom]) * $pitch_track + 1.0}]
}
proc rowwidth {units} {
    set width 1.6
    foreach u $units { set width [expr {$width + [unitwidth $u]}] }
    return $width
}

# A row may use another row's track for a net (share(ROW,NET) = OWNER), and "." leaves a track free.
proc tkey {row net} {
    global share
    if {[info exists share($row,$net)]} { return $share($row,$net),$net }
    return $row,$net
}
proc ty {row net} {
    global track
    return [lindex $track([tkey $row $net]) 0]
}

# Draws a row with its top track channel at ytop and its left edge at x0, and returns its bottom.
# Well n gets a ptap ring, p an ntap ring, r (resistors) none.
proc row {name well x0 ytop units top bottom} {
    global bbox lane gap pitch_track track
    set rh [rowhalf $units]
    set yc [expr {$ytop - [llength $top] * $pitch_track - 0.5 - $rh}]
    set ybot [expr {$yc - $rh - 0.5 - [llength $bottom] * $pitch_track}]
    set x1 [expr {$x0 + [rowwidth $units]}]

    # tracks
    set i 0
    foreach net $top {
        if {$net ne "."} { set track($name,$net) [expr {$ytop - ($i + 0.5) * $pitch_track}] }
        incr i
    }
    set i 0
    foreach net $bottom {
        if {$net ne "."} { set track($name,$net) [expr {$ybot + ($i + 0.5) * $pitch_track}] }
        incr i
    }

    # tie ring, joined to the supply track
    if {$well ne "r"} {
        set supply [expr {$well eq "n" ? "vss" : "vdd"}]
        box values [snap [expr {$x0 + 0.4}]]um [snap [expr {$yc - $rh + 0.4}]]um \
            [snap [expr {$x1 - 0.4}]]um [snap [expr {$yc + $rh - 0.4}]]um
        if {$well eq "n"} { sg13g2::subconn_guard_draw } else { sg13g2::nwell_draw }
        foreach xr [list [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]] {
            set yr [expr {$yc + $rh - 0.4}]
            if {[ty $name $supply] < $yc} { set yr [expr {$yc - $rh + 0.4}] }
            via 1 $xr $yr
            riser $name $xr $yr $supply
        }
    }

    # units
    set x [expr {$x0 + 0.8}]
    set k 0
    foreach u $units {
        lassign $u kind info inst nets
        set w [unitwidth $u]
        set xc [expr {$x + $w / 2}]
        set hw [expr {$w / 2 - $lane - $gap / 2}]
        if {$kind eq "mos"} {
            lassign $info cell p fw nf
            lassign $nets d g s
            place $cell $xc $yc ${name}_${inst}_$k
            set dside [expr {[ty $name $d] > $yc ? 1 : -1}]
            set xd [expr {$xc - $hw - $lane}]
            set xs [expr {$xc + $hw + $lane}]
            set cellhh [lindex $bbox($cell) 3]
            set ybd [expr {$yc + $dside * ($cellhh + 0.45)}]
            set ybs [expr {$yc - $dside * ($cellhh + 0.45)}]
            # drains (even columns) strapped on one side, sources on the other. One via at the
            # strap end of each column keeps drain and source metal apart.
            set xdmax $xd
            set xsmin $xs
            for {set i 0} {$i <= $nf} {incr i} {
                set xi [expr {$xc + ($i - $nf / 2.0) * $p}]
                set side [expr {$i % 2 == 0 ? $dside : -$dside}]
                set yv [expr {$yc + $side * ($fw / 2 - 0.27)}]
                rect via1 [expr {$xi - 0.1}] [expr {$yv - 0.15}] [expr {$xi + 0.1}] [expr {$yv + 0.15}]
                vwire metal2 $xi [expr {$yv - $side * 0.1}] [expr {$yc + $side * ($cellhh + 0.45)}]
                if {$i % 2 == 0} {
                    set xdmax [expr {max($xdmax, $xi)}]
                } else {
                    set xsmin [expr {min($xsmin, $xi)}]
                }
            }
            hwire metal2 $ybd $xd $xdmax
            hwire metal2 $ybs $xsmin $xs
            riser $name $xd $ybd $d
            riser $name $xs $ybs $s
            # gate: metal1 out of the gate bar past the strap, then metal2
            set gs [expr {[ty $name $g] > $yc ? 1 : -1}]
            set ygb [expr {$yc + $gs * ($fw / 2 + 0.22)}]
            set ygv [expr {$yc + $gs * ($cellhh + 1.05)}]
            vwire metal1 $xc $ygb $ygv
            via 1 $xc $ygv
            riser $name $xc $ygv $g
            # the unused gate bar of a short single finger is under the Metal1 minimum area
            set yo [expr {$yc - $gs * ($fw / 2 + 0.22)}]
            rect metal1 [expr {$xc - 0.3}] $yo [expr {$xc + 0.3}] [expr {$yo - $gs * 0.2}]
        } else {
            lassign $nets n1 n2
            place $info $xc $yc ${name}_${inst}_$k
            set l [expr {([lindex $bbox($info) 3] - 0.43) * 2}]
            set yend [expr {$l / 2 + 0.24}]
            riser $name $xc [expr {$yc + $yend}] $n1
            riser $name $xc [expr {$yc - $yend}] $n2
        }
        set x [expr {$x + $w}]
        incr k
    }
    return $ybot
}

proc riser {row x y net} {
    global track
    set key [tkey $row $net]
    set yt [lindex $track($key) 0]
    vwire metal2 $x $y $yt
    via 2 $x $yt
    lappend track($key) $x
}

# Capacitor arrays: units with bottom plates (metal5, one sheet) and top plates (TopMetal1 grid) joined.
# SOURCE is the schematic cell and one instance, whose node order names the plates.
proc caparray {name x0 y0 source units cols} {
    global bbox capgeom capsource
    set cell [capcell {*}$source]
    set side [expr {[lindex $bbox($cell) 2] * 2}]
    set step [expr {$side + 1.0}]
    set rows [expr {([llength $units] + $cols - 1) / $cols}]
    set k 0
    foreach inst $units {
        set c [expr {$k % $cols}]
        set r [expr {$k / $cols}]
        place $cell [expr {$x0 + $side / 2 + $c * $step}] [expr {$y0 + $side / 2 + $r * $step}] $inst
        incr k
    }
    set x1 [expr {$x0 + $cols * $step - 1.0}]
    set y1 [expr {$y0 + $rows * $step - 1.0}]
    rect metal5 $x0 $y0 $x1 $y1
    set xa [expr {$x0 + $side / 2}]
    set xb [expr {$x0 + $side / 2 + ($cols - 1) * $step}]
    set ya [expr {$y0 + $side / 2}]
    set yb [expr {$y0 + $side / 2 + ($rows - 1) * $step}]
    for {set c 0} {$c < $cols} {incr c} {
        set xc [expr {$xa + $c * $step}]
        rect metal6 [expr {$xc - 1.0}] $ya [expr {$xc + 1.0}] $yb
    }
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$ya + $r * $step}]
        rect metal6 $xa [expr {$yc - 1.0}] $xb [expr {$yc + 1.0}]
    }
    set capgeom($name) [list $x0 $y0 $x1 $y1 $xa $xb $ya $yb]
    set capsource($name) $source
}
proc capsize {cell n cols} {
    global bbox
    set step [expr {[lindex $bbox($cell) 2] * 2 + 1.0}]
    return [list [expr {$cols * $step - 1.0}] [expr {(($n + $cols - 1) / $cols) * $step - 1.0}]]
}

# a tab joins a plate to a metal3 pad at x y, which starts the track NAME,NET or extends KEY
proc tabtrack {name net x y key} {
    global track
    if {$key eq ""} { set track($name,$net) [list $y $x] } else { lappend track($key) $x }
}

# Joins NET to its plate at x y. The schematic's first node is the top plate, the second the bottom.
proc captab {name net x y {key {}}} {
    global sizes capsource
    lassign $capsource($name) cell inst
    switch [lsearch -exact [dict get $sizes($cell,$inst) nodes] $net] {
        0 { toptab $name $net $x $y $key }
        1 { bottab $name $net $x $y $key }
        default { error "$cell $inst has no plate on $net" }
    }
}

# top plate tab, TopMetal1 from x y to the nearest grid bar with the TopVia1 pad clear of the metal5 sheet
proc toptab {name net x y key} {
    global capgeom
    lassign $capgeom($name) x0 y0 x1 y1 xa xb ya yb
    if {$x > $x0 - 0.8 && $x < $x1 + 0.8 && $y > $y0 - 0.8 && $y < $y1 + 0.8} {
        error "$name: top plate tab for $net at $x $y lies on the bottom plate"
    }
    set xe [expr {min(max($x, $xa), $xb)}]
    set ye [expr {min(max($y, $ya), $yb)}]
    rect metal6 [expr {min($x, $xe) - 1.0}] [expr {$y - 1.0}] [expr {max($x, $xe) + 1.0}] [expr {$y + 1.0}]
    rect metal6 [expr {$xe - 1.0}] [expr {min($y, $ye) - 1.0}] [expr {$xe + 1.0}] [expr {max($y, $ye) + 1.0}]
    via 5 $x $y
    stack 3 5 $x $y
    tabtrack $name $net $x $y $key
}

# bottom plate tab through metal4, with a metal5 stub where x y lies outside the sheet
proc bottab {name net x y key} {
    global capgeom
    lassign $capgeom($name) x0 y0 x1 y1
    set xe [expr {min(max($x, $x0 + 0.5), $x1 - 0.5)}]
    set ye [expr {min(max($y, $y0 + 0.5), $y1 - 0.5)}]
    rect metal5 [expr {min($x, $xe) - 0.5}] [expr {$y - 0.5}] [expr {max($x, $xe) + 0.5}] [expr {$y + 0.5}]
    rect metal5 [expr {$xe - 0.5}] [expr {min($y, $ye) - 0.5}] [expr {$xe + 0.5}] [expr {max($y, $ye) + 0.5}]
    stack 3 5 $x $y
    tabtrack $name $net $x $y $key
}

# Vertical metal4 trunk at x joining a net's tracks in the named rows and arrays
proc trunk {net x groups} {
    global track
    set ys {}
    foreach group $groups {
        set key [tkey $group $net]
        if {![info exists track($key)]} { error "$net has no track in $group" }
        set y [lindex $track($key) 0]
        lappend track($key) $x
        via 3 $x $y
        lappend ys $y
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

proc pin {net layer x y} {
    global pins
    set pins($net) [list $layer $x $y]
}

# unit lists: a device split into n units of ng/n fingers each
proc mos {cell name nets {n 1}} {
    set ng [param $cell $name ng]
    if {$ng % $n} { set n 1 }
    set fw [expr {double([param $cell $name w]) / $ng}]
    set info [mosunit [param $cell $name model] $fw [param $cell $name l] [expr {$ng / $n}]]
    return [lrepeat $n [list mos $info $name $nets]]
}
proc dummy {cell name net {nf 1}} {
    set fw [expr {double([param $cell $name w]) / [param $cell $name ng]}]
    return [list [list mos [mosunit [param $cell $name model] $fw [param $cell $name l] $nf] D$name [list $net $net $net]]]
}
proc res {cell name nets} {
    return [list [list res [gen rppd w [param $cell $name w] l [param $cell $name l] bar 0 guard 0] $name $nets]]
}
# a long resistor as two halves in series, side by side, joined at their bottom ends (net MID),
# which LVS merges back into one
proc res2 {cell name nets mid} {
    set half [gen rppd w [param $cell $name w] l [snap [expr {[param $cell $name l] / 2.0}]] bar 0 guard 0]
    lassign $nets top1 top2
    return [list [list res $half ${name}a [list $top1 $mid]] [list res $half ${name}b [list $top2 $mid]]]
}

# common centroid of equal unit lists: ABBA..., or ABCDDCBA... for four
proc centroid {args} {
    set n [llength [lindex $args 0]]
    set seq {}
    for {set i 0} {$i < $n} {incr i} {
        set order [expr {$i % 2 ? [lreverse $args] : $args}]
        foreach dev $order { lappend seq [lindex $dev $i] }
    }
    return $seq
}

# cell outlines come first, so rows can be sized before drawing
proc capcell {cell name} { return [gen cap_cmim w [param $cell $name w] l [param $cell $name l]] }

# Single-unit decoupling capacitors side by side from x, each 5 um lower than the last so that their
# tabs clear each other. Returns the lowest bottom edge.
proc steppedcaps {cell x y caps} {
    set ylow $y
    foreach {name inst top bottom} $caps {
        lassign [capsize [capcell $cell $inst] 1 1] w h
        caparray $name $x [expr {$y - $h}] [list $cell $inst] $inst 1
        captab $name $top [expr {$x + $w / 2}] [expr {$y + 1.5}]
        captab $name $bottom [expr {$x + $w - 1.0}] [expr {$y - $h + 1.0}]
        set ylow [expr {$y - $h}]
        set x [expr {$x + $w + 3.0}]
        set y [expr {$y - 5.0}]
    }
    return $ylow
}

# pair, loads and sense resistors: dp above the pair row, dn below it
set pair [centroid [mos gm M1 {dp g1 s1} 2] [mos gm M2 {dn g2 s2} 2]]
set pair [concat [dummy gm M1 vss] $pair [dummy gm M1 vss]]
set load1 [mos gm MP1 {dp gl vdd}]
set load2 [mos gm MP2 {dn gl vdd}]
set ra1 [res gm Ra1 {m dp}]
set ra2 [res gm Ra2 {dn m}]
set rb1 [concat [res gm Rt {m gl}] [res gm Rb1 {vbg g1}]]
set rb2 [concat [res2 gm Rx {vss x} rxm] [res gm Rb2 {g2 vbg}]]

# gm sinks folded into two rows, each with half the diode, in a two-row common centroid
set m3 [mos gm M3 {s1 igm vss} 4]
set m4 [mos gm M4 {s2 igm vss} 4]
set mnd [mos gm MND {dg igm vss} 2]
set sink1 [list [lindex $m3 0] [lindex $m4 0] [lindex $mnd 0] [lindex $m4 1] [lindex $m3 1]]
set sink2 [list [lindex $m4 2] [lindex $m3 2] [lindex $mnd 1] [lindex $m3 3] [lindex $m4 3]]
set rs [res gm Rs {s1 s2}]
set gmbias [concat [mos gm MRC {igm vbg dg}] [mos gm MN3 {b3 igm vss}] [mos gm MR1 {vbg vbg x}] \
    [mos gm Mt {gl igm vss}]]
set gmpb [concat [mos gm MP3 {b3 b3 vdd}] [mos gm MP4 {vbg b3 vdd}]]

# quad: each switch pair in its own row beside its coupling capacitor, sinks outside them
set swp [centroid [mos quad M5 {ifp gp csp} 2] [mos quad M6 {ifn gn csp} 2]]
set swp [concat [dummy quad M5 vss] $swp [dummy quad M5 vss]]
set swn [centroid [mos quad M7 {ifn gp csn} 2] [mos quad M8 {ifp gn csn} 2]]
set swn [concat [dummy quad M5 vss] $swn [dummy quad M5 vss]]
set m9 [mos quad M9 {csp iq vss} 2]
set m10 [mos quad M10 {csn iq vss} 2]
set skp [concat [lrange $m9 0 0] [mos quad MQD {dq iq vss}] [lrange $m9 1 1]]
set skn [concat [lrange $m10 0 0] [dummy quad MQD vss [param quad MQD ng]] [lrange $m10 1 1]]
set lop [concat [res quad RL1 {vbl gp}] [mos quad MQCA {iq gp dq}]]
set lon [concat [res quad RL2 {gn vbl}] [mos quad MQCB {iq gn dq}] [res2 quad Rxq {xq vss} rxqm]]
set qbias [concat [mos quad MQ3 {q3 iq vss}] [mos quad MQR1 {vbl vbl xq}]]
set qpb [concat [mos quad MQP3 {q3 q3 vdd}] [mos quad MQP4 {vbl q3 vdd}]]

# IF loads, the diodes MPL and MSD amid the interleaved MF1 and MF2
proc splitcount {cell name maxf} {
    set ng [param $cell $name ng]
    foreach even {1 0} {
        for {set n 1} {$n <= $ng} {incr n} {
            if {$ng % $n == 0 && $ng / $n <= $maxf && (!$even || $n % 2 == 0)} { return $n }
        }
    }
    return 1
}
set mf [centroid [mos ifload MF1 {ifp il vdd} [splitcount ifload MF1 10]] \
    [mos ifload MF2 {ifn il vdd} [splitcount ifload MF2 10]]]
set half [expr {[llength $mf] / 2}]
set ifunits [concat [mos ifload MS1 {ifp vcmfb vdd} [splitcount ifload MS1 10]] [lrange $mf 0 $half-1] \
    [mos ifload MPL {il il vdd}] [mos ifload MSD {vcmfb vcmfb vdd}] [lrange $mf $half end] \
    [mos ifload MS2 {ifn vcmfb vdd} [splitcount ifload MS2 10]]]

set cin [capcell gm Cin1a]
set cc [capcell quad Cc1a]
set cl [capcell quad CL1]
set cblif [capcell ifload Cbl]
foreach {cell name} {gm Cff gm Cbn gm Cbg quad CL2 quad Cbq quad Cbl} { capcell $cell $name }

# Floorplan
load core -silent
set drawing 1

# x plan, left to right: Cin, Rt and Rb, the gm trunks, Ra, Cc over the pair, quad.
# Rows side by side must never send tracks at the same height across each other, so the trunks
# that only the gm sinks use sit right of those the bias rows use. igm and dg cross on jumpers.
lassign [capsize $cin 4 2] win hin
lassign [capsize $cc 4 2] wc hc
set xa 2.5
set xrb [expr {$xa + $win + 1.0}]
set i 0
foreach net {vbg m gl vdd vss x igm dg s1 s2} {
    set gmx($net) [expr {$xrb + [rowwidth $rb1] + 0.6 + $i * 0.9}]
    incr i
}
set xra [expr {$gmx(s2) + 0.6}]
set xcc [expr {$xra + [rowwidth $ra1] + 0.6}]
set xp [expr {$xcc + ($wc - [rowwidth $pair]) / 2}]

# pair row centred on the axis, with a free track to keep dp and dn off their neighbours
set ptop {dp . s2 g1}
set pbot {vss g2 s1 . dn}
set ytop_pair [expr {[rowhalf $pair] + 0.5 + [llength $ptop] * $pitch_track}]
set ybot_pair [row gm_pair n $xp $ytop_pair $pair $ptop $pbot]

foreach r {gm_l1 gm_ra1} { set share($r,dp) gm_pair }
foreach r {gm_l2 gm_ra2} { set share($r,dn) gm_pair }
set share(gm_rb1,g1) gm_pair
set share(gm_rb2,g2) gm_pair
# Start the load rows so that their drain risers fall on the first M2 drain lane. On any other
# lane they would cross a pair riser of another net.
set xl [expr {$xp + [unitwidth [lindex $pair 0]] + [unitwidth [lindex $pair 1]]}]
set y [expr {$ytop_pair + 0.3}]
set ytop_l1 [expr {$y + [rowheight $load1 {gl vdd} {}]}]
row gm_l1 p $xl $ytop_l1 $load1 {gl vdd} {}
row gm_ra1 r $xra [expr {$y + [rowheight $ra1 {m} {}]}] $ra1 {m} {}
row gm_rb1 r $xrb [expr {$y + [rowheight $rb1 {vbg m} {gl}]}] $rb1 {vbg m} {gl}
set y [expr {$ybot_pair - 0.3}]
set ybot_l2 [row gm_l2 p $xl $y $load2 {} {gl vdd}]
set ybot_ra2 [row gm_ra2 r $xra $y $ra2 {} {m}]
set ybot_rb2 [row gm_rb2 r $xrb $y $rb2 {vss x} {vbg rxm}]

# coupling capacitors over and under the loads, mirrored, with dp and dn rising to them in metal4
set ycc1 [expr {$ytop_l1 + 1.0}]
set ycc2 [expr {$ybot_l2 - 1.0 - $hc}]
caparray cc1 $xcc $ycc1 {quad Cc1a} {Cc1a Cc1b Cc1c Cc1d} 2
caparray cc2 $xcc $ycc2 {quad Cc2a} {Cc2a Cc2b Cc2c Cc2d} 2
set xdp [lindex $capgeom(cc1) 5]
captab cc1 dp $xdp [expr {$ycc1 - 2.0}]
captab cc2 dn $xdp [expr {$ycc2 + $hc + 2.0}]
trunk dp $xdp {gm_pair cc1}
trunk dn $xdp {gm_pair cc2}

# input capacitors at the left, the RF pins on one side and the gate tracks on the other
set ycin1 1.0
set ycin2 [expr {-1.0 - $hin}]
caparray cin1 $xa $ycin1 {gm Cin1a} {Cin1a Cin1b Cin1c Cin1d} 2
caparray cin2 $xa $ycin2 {gm Cin2a} {Cin2a Cin2b Cin2c Cin2d} 2
captab cin1 rfp [expr {$xa - 2.0}] [lindex $capgeom(cin1) 6]
captab cin2 rfn [expr {$xa - 2.0}] [lindex $capgeom(cin2) 7]
captab cin1 g1 [expr {$xa + $win + 2.0}] [ty gm_pair g1] gm_pair,g1
captab cin2 g2 [expr {$xa + $win + 2.0}] [ty gm_pair g2] gm_pair,g2
pin rfp metal5 [expr {$xa - 2.0}] [ty cin1 rfp]
pin rfn metal5 [expr {$xa - 2.0}] [ty cin2 rfn]

# quad switch rows on the axis, sinks outside, sharing the common-source track with Cc
set xq [expr {$xcc + $wc + 2.0}]
# vss shields the LO tracks from the IF ones, and a free track keeps gp off gn
set qbot {ifp ifn vss gp . gn}
set qtop {ifp ifn vss gp . gn}
set ytop_swp [expr {0.5 + [rowheight $swp {csp} $qbot]}]
row q_swp n $xq $ytop_swp $swp {csp} $qbot
set ybot_swn [row q_swn n $xq -0.5 $swn $qtop {csn}]
set share(q_skp,csp) q_swp
set share(q_skn,csn) q_swn
set ytop_skp [expr {$ytop_swp + 0.3 + [rowheight $skp {vss iq dq} {}]}]
row q_skp n $xq $ytop_skp $skp {vss iq dq} {}
set ybot_skn [row q_skn n $xq [expr {$ybot_swn - 0.3}] $skn {} {iq vss}]
captab cc1 csp [expr {$xcc + $wc - 0.5}] [ty q_swp csp] q_swp,csp
captab cc2 csn [expr {$xcc + $wc - 0.5}] [ty q_swn csn] q_swn,csn

# quad trunks, then the LO capacitors on the gate tracks and the LO bias rows
set wq 0
foreach units [list $swp $swn $skp $skn] { set wq [expr {max($wq, [rowwidth $units])}] }
set i 0
foreach net {vss ifp ifn gn gp dq iq} {
    set qx($net) [expr {$xq + $wq + 0.8 + $i * 0.9}]
    incr i
}
lassign [capsize $cl 1 1] wl hl
set xcl [expr {$qx(iq) + 1.5}]
caparray cl1 $xcl 1.0 {quad CL1} CL1 1
caparray cl2 $xcl [expr {-1.0 - $hl}] {quad CL2} CL2 1
captab cl1 gp [expr {$xcl + 1.0}] [ty q_swp gp] q_swp,gp
captab cl2 gn [expr {$xcl + 1.0}] [ty q_swn gn] q_swn,gn
captab cl1 lop [expr {$xcl + $wl + 2.0}] [expr {1.0 + $hl / 2}]
captab cl2 lon [expr {$xcl + $wl + 2.0}] [expr {-1.0 - $hl / 2}]
pin lop metal6 [expr {$xcl + $wl + 2.0}] [ty cl1 lop]
pin lon metal6 [expr {$xcl + $wl + 2.0}] [ty cl2 lon]

set xlo [expr {$xcl + $wl + 4.0}]
set ytop_lop [expr {0.5 + [rowheight $lop {vbl vss} {gp dq iq}]}]
row q_lop n $xlo $ytop_lop $lop {vbl vss} {gp dq iq}
set ybot_lon [row q_lon n $xlo -0.5 $lon {gn dq iq xq vss} {vbl rxqm}]
set i 0
foreach net {vbl vss xq vdd} {
    set qx(r$net) [expr {$xlo + max([rowwidth $lop], [rowwidth $lon]) + 0.6 + $i * 0.9}]
    incr i
}

# IF loads above the quad with their decoupling capacitor beside them, IF out at the right edge
set iftr {ifp ifn il vcmfb}
set ifrows {}
set units {}
foreach u $ifunits {
    if {[llength $units] && [rowwidth [concat $units [list $u]]] > 48.0} {
        lappend ifrows $units
        set units {}
    }
    lappend units $u
}
lappend ifrows $units
set y [expr {max($ytop_skp, $ytop_lop) + 1.5}]
set yif $y
set wif 0
set ifnames {}
set k 0
foreach units $ifrows {
    set y [expr {$y + [rowheight $units {vdd} $iftr]}]
    row if_load$k p $xq $y $units {vdd} $iftr
    lappend ifnames if_load$k
    set wif [expr {max($wif, [rowwidth $units])}]
    set y [expr {$y + 0.3}]
    incr k
}
set yiftop $y
set ifx(vcmfb) [expr {$xq + $wif + 0.6}]
set ifx(il) [expr {$ifx(vcmfb) + 0.9}]
lassign [capsize $cblif 1 1] wbl hbl
set xbl [expr {$ifx(il) + 2.0}]
set ybl [expr {$yif + [llength $iftr] * $pitch_track + 1.5}]
caparray if_cbl $xbl $ybl {ifload Cbl} XCbl 1
# Tab il onto its own trunk left of the capacitor, because the quad's vdd trunk runs under its right edge.
captab if_cbl il $ifx(il) [ty if_load0 il] if_load0,il
captab if_cbl vdd [expr {$xbl + $wbl / 2}] [expr {$ybl + $hbl + 1.5}]
set xend [expr {max($xbl + $wbl, $qx(rvdd)) + 2.5}]

# gm sinks and degeneration right of the trunks, bias rows and capacitors left of them
set ygm [expr {min($ycin2, $ycc2, $ybot_ra2, $ybot_rb2) - 1.0}]
set track(jump,igm) [list [expr {$ygm - 0.4}]]
set track(jump,dg) [list [expr {$ygm - 1.2}]]
set xsk [expr {$gmx(s2) + 0.6}]
set i 0
foreach net {vss igm dg} {
    set gmx(sk$net) [expr {$xsk + $i * 0.9}]
    incr i
}
set xsk [expr {$xsk + $i * 0.9 - 0.3}]
set tops {s1 s2 dg}
set y [row gm_sink1 n $xsk [expr {$ygm - 2.0}] $sink1 $tops {igm vss}]
set y [row gm_sink2 n $xsk [expr {$y - 0.3}] $sink2 $tops {igm vss}]
set ybot_sk [row gm_rs r $xsk [expr {$y - 0.3}] $rs {s1} {s2}]

set wbias [expr {max([rowwidth $gmbias], [rowwidth $gmpb])}]
set xbias [expr {$gmx(vbg) - 0.6 - $wbias}]
set y [row gm_bias n $xbias [expr {$ygm - 2.0}] $gmbias {igm vbg dg b3 x gl} {vss}]
set y [row gm_pbias p $xbias [expr {$y - 0.3}] $gmpb {vdd} {b3 vbg}]
set gmx(b3) [expr {$xbias - 0.6}]
set ybot_gm [expr {min($ybot_sk, [steppedcaps gm $xa [expr {$y - 2.0}] {cff Cff m gl cbn Cbn igm vss cbg Cbg vbg vss}])}]

# quad bias under the quad, its capacitors stepped so that their tabs clear each other
set ytq [expr {min($ybot_skn, $ybot_lon) - 1.5}]
set xqb [expr {max($xq, $xsk + max([rowwidth $sink1], [rowwidth $rs]) + 2.5)}]
set y [row q_bias n $xqb $ytq $qbias {iq q3 vbl xq} {vss}]
set y [row q_pbias p $xqb [expr {$y - 0.3}] $qpb {vdd} {q3 vbl}]
set ybot_q [steppedcaps quad $xqb [expr {$y - 2.0}] {cbq Cbq iq vss cbl Cbl vbl vss}]

# supply rails above and below everything
set ytop [expr {max([lindex $capgeom(cc1) 3], [lindex $capgeom(if_cbl) 3] + 3.0, $yiftop + 1.0) + 1.5}]
set ybot [expr {min($ybot_gm, $ybot_q) - 1.5}]
set x0 [expr {$xa - 3.5}]
hwire metal3 $ytop $x0 $xend 1.0
hwire metal3 $ybot $x0 $xend 1.0
set track(rail,vdd) [list $ytop $x0 $xend]
set track(rail,vss) [list $ybot $x0 $xend]

# gm trunks
trunk vbg $gmx(vbg) {gm_rb1 gm_rb2 gm_bias gm_pbias cbg}
trunk m $gmx(m) {gm_rb1 gm_ra1 gm_ra2 cff}
trunk gl $gmx(gl) {gm_rb1 gm_l1 gm_l2 gm_bias cff}
trunk vdd $gmx(vdd) {gm_l1 gm_l2 gm_pbias rail}
trunk vss $gmx(vss) {gm_pair gm_rb2 gm_bias cbn cbg rail}
trunk x $gmx(x) {gm_rb2 gm_bias}
trunk igm $gmx(igm) {gm_bias cbn jump}
trunk dg $gmx(dg) {gm_bias jump}
trunk s1 $gmx(s1) {gm_pair gm_sink1 gm_sink2 gm_rs}
trunk s2 $gmx(s2) {gm_pair gm_sink1 gm_sink2 gm_rs}
trunk vss $gmx(skvss) {gm_sink1 gm_sink2 rail}
trunk igm $gmx(skigm) {jump gm_sink1 gm_sink2}
trunk dg $gmx(skdg) {jump gm_sink1 gm_sink2}
trunk b3 $gmx(b3) {gm_bias gm_pbias}

# quad trunks
trunk vss $qx(vss) {q_swp q_swn q_skp q_skn q_bias cbq cbl rail}
trunk ifp $qx(ifp) [concat {q_swp q_swn} $ifnames]
trunk ifn $qx(ifn) [concat {q_swp q_swn} $ifnames]
trunk gn $qx(gn) {q_swp q_swn q_lon}
trunk gp $qx(gp) {q_swp q_swn q_lop}
trunk dq $qx(dq) {q_skp q_lop q_lon}
trunk iq $qx(iq) {q_skp q_skn q_lop q_lon q_bias cbq}
trunk vbl $qx(rvbl) {q_lop q_lon q_bias q_pbias cbl}
trunk vss $qx(rvss) {q_lop q_lon rail}
trunk xq $qx(rxq) {q_lon q_bias}
trunk vdd $qx(rvdd) {q_pbias rail}
trunk q3 [expr {$xqb - 1.0}] {q_bias q_pbias}
trunk il $ifx(il) $ifnames
set ifx(vdd) [expr {$xend - 1.2}]
trunk vdd $ifx(vdd) [concat $ifnames {if_cbl rail}]

# ports on metal, IF and bias currents at the right edge
trunk vcmfb $ifx(vcmfb) $ifnames
foreach net {ifp ifn il vcmfb} {
    lappend track(if_load0,$net) $xend
    pin $net metal3 $xend [ty if_load0 $net]
}
# tracks, each from its first to its last connection and as wide as a via pad, so that two pads
# close together leave no notch
foreach key [array names track] {
    set xs [lrange $track($key) 1 end]
    if {[llength $xs] < 2} continue
    hwire metal3 [lindex $track($key) 0] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
}

pin gp metal4 $qx(gp) [ty q_swp gp]
pin gn metal4 $qx(gn) [ty q_swn gn]
pin iq metal4 $qx(iq) [ty q_skp iq]
pin igm metal4 $gmx(igm) [ty gm_bias igm]
pin vdd metal3 $xend $ytop
pin vss metal3 $xend $ybot

set index 1
foreach net {rfp rfn lop lon ifp ifn gp gn vcmfb igm iq il vdd vss} {
    lassign $pins($net) layer x y
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make $index
    incr index
}

# write the cell and its generated children, then the GDS
select top cell
puts "core: [box values]"
cd $out
writeall force
gds write core.gds
quit -noprompt
