# ulu-fold core in batch Magic with the kit's magicrc (make lay); sizes from build/xschem/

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
        dict set sizes($cell,$name) model $model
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

# via n joins metal n and metal n+1; via 5 is TopVia1 to TopMetal1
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

# MOS unit: the generator's w is one finger; pitch from a one- and a two-finger cell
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

proc rowheight {units top bottom} {
    global pitch_track
    set hh 0
    foreach u $units { set hh [expr {max($hh, [unithalf $u])}] }
    return [expr {2 * ($hh + 2.0) + ([llength $top] + [llength $bottom]) * $pitch_track + 1.0}]
}

# draw a row whose top track channel starts at ytop, left ring edge at x0; returns the row's bottom
proc row {name well x0 ytop units top bottom} {
    global bbox lane gap pitch_track track
    set hh 0
    foreach u $units { set hh [expr {max($hh, [unithalf $u])}] }
    set rh [expr {$hh + 2.0}]
    set yc [expr {$ytop - [llength $top] * $pitch_track - 0.5 - $rh}]
    set ybot [expr {$yc - $rh - 0.5 - [llength $bottom] * $pitch_track}]
    set width 1.6
    foreach u $units { set width [expr {$width + [unitwidth $u]}] }
    set x1 [expr {$x0 + $width}]
    set supply [expr {$well eq "n" ? "vss" : "vdd"}]

    # tracks
    set i 0
    foreach net $top {
        set track($name,$net) [expr {$ytop - ($i + 0.5) * $pitch_track}]
        incr i
    }
    set i 0
    foreach net $bottom {
        set track($name,$net) [expr {$ybot + ($i + 0.5) * $pitch_track}]
        incr i
    }

    # tie ring, joined to the supply track
    box values [snap [expr {$x0 + 0.4}]]um [snap [expr {$yc - $rh + 0.4}]]um \
        [snap [expr {$x1 - 0.4}]]um [snap [expr {$yc + $rh - 0.4}]]um
    if {$well eq "n"} { sg13g2::subconn_guard_draw } else { sg13g2::nwell_draw }
    foreach xr [list [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]] {
        set yr [expr {$yc + $rh - 0.4}]
        set yt [lindex $track($name,$supply) 0]
        if {$yt < $yc} { set yr [expr {$yc - $rh + 0.4}] }
        via 1 $xr $yr
        riser $name $xr $yr $supply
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
            place $cell $xc $yc ${inst}_$k
            set dside [expr {[lsearch $top $d] >= 0 ? 1 : -1}]
            set xd [expr {$xc - $hw - $lane}]
            set xs [expr {$xc + $hw + $lane}]
            set cellhh [lindex $bbox($cell) 3]
            set ybd [expr {$yc + $dside * ($cellhh + 0.45)}]
            set ybs [expr {$yc - $dside * ($cellhh + 0.45)}]
            # drains (even columns) strapped on one side, sources on the other; one via at the
            # strap end of each column keeps drain and source metal apart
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
            set yt [lindex $track($name,$g) 0]
            set gs [expr {$yt > $yc ? 1 : -1}]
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
            place $info $xc $yc ${inst}_$k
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
    set yt [lindex $track($row,$net) 0]
    vwire metal2 $x $y $yt
    via 2 $x $yt
    lappend track($row,$net) $x
}

# Capacitor groups: units in an array with bottom plates (metal5) and top plates (TopMetal1) joined.
# Each plate comes down to a metal3 tab: the top plate's at xtop outside the array, the bottom
# plate's at xbot inside it; by default 2 um above and below the middle.
proc capgroup {name x0 y0 units cols cell top bottom xtop xbot {ytop {}} {ybot {}}} {
    global bbox track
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
    set ym [expr {($y0 + $y1) / 2}]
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

    # top plate tab outside the array
    set yt [expr {$ytop eq "" ? $ym + 2.0 : $ytop}]
    set xt $xtop
    set xe [expr {$xt < $x0 ? $xa : $xb}]
    rect metal6 $xt [expr {$yt - 1.0}] $xe [expr {$yt + 1.0}]
    via 5 $xt $yt
    stack 3 5 $xt $yt
    set track($name,$top) [list $yt $xt]

    # bottom plate tab inside the array
    set yb [expr {$ybot eq "" ? $ym - 2.0 : $ybot}]
    set xb $xbot
    stack 3 5 $xb $yb
    set track($name,$bottom) [list $yb $xb]
    return [list $x1 $y1]
}

# Vertical metal4 trunk at x joining a net's tracks in the named groups
proc trunk {net x groups} {
    global track
    set ys {}
    foreach group $groups {
        if {![info exists track($group,$net)]} { error "$net has no track in $group" }
        set y [lindex $track($group,$net) 0]
        lappend track($group,$net) $x
        via 3 $x $y
        lappend ys $y
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

proc pin {net layer x y} {
    global pins
    set pins($net) [list $layer $x $y]
}

proc capsize {cell n cols} {
    global bbox
    set step [expr {[lindex $bbox($cell) 2] * 2 + 1.0}]
    return [list [expr {$cols * $step - 1.0}] [expr {(($n + $cols - 1) / $cols) * $step - 1.0}]]
}
proc rowwidth {units} {
    set width 1.6
    foreach u $units { set width [expr {$width + [unitwidth $u]}] }
    return $width
}

# unit lists: a device split into n units of ng/n fingers each
proc mos {cell name nets {n 1}} {
    set ng [param $cell $name ng]
    if {$ng % $n} { set n 1 }
    set fw [expr {double([param $cell $name w]) / $ng}]
    set info [mosunit [param $cell $name model] $fw [param $cell $name l] [expr {$ng / $n}]]
    return [lrepeat $n [list mos $info $name $nets]]
}
proc dummy {cell name net} {
    set fw [expr {double([param $cell $name w]) / [param $cell $name ng]}]
    return [list [list mos [mosunit [param $cell $name model] $fw [param $cell $name l] 1] D$name [list $net $net $net]]]
}
proc res {cell name nets} {
    return [list [list res [gen rppd w [param $cell $name w] l [param $cell $name l] bar 0 guard 0] $name $nets]]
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

# gm rows
set pair [centroid [mos gm M1 {dp g1 s1} 4] [mos gm M2 {dn g2 s2} 4]]
set pair [concat [dummy gm M1 vss] $pair [dummy gm M1 vss]]
set sinks [centroid [mos gm M3 {s1 igm vss} 2] [mos gm M4 {s2 igm vss} 2]]
set half [expr {[llength $sinks] / 2}]
set sinks [concat [lrange $sinks 0 $half-1] [mos gm MND {dg igm vss}] [lrange $sinks $half end]]
set loads [concat [centroid [mos gm MP1 {dp gl vdd} 2] [mos gm MP2 {dn gl vdd} 2]] \
    [mos gm MP3 {b3 b3 vdd}] [mos gm MP4 {vbg b3 vdd}]]
set gmbias [concat [mos gm MRC {igm vbg dg}] [mos gm MN3 {b3 igm vss}] [mos gm MR1 {vbg vbg x}] \
    [mos gm Mt {gl igm vss}]]
set gmra [concat [res gm Ra1 {m dp}] [res gm Rt {m gl}] [res gm Ra2 {m dn}]]
set gmrb [concat [res gm Rb1 {g1 vbg}] [res gm Rx {x vss}] [res gm Rb2 {g2 vbg}]]
set rs [res gm Rs {s1 s2}]

# quad rows
set sw [centroid [mos quad M5 {ifp gp csp} 2] [mos quad M6 {ifn gn csp} 2] \
    [mos quad M7 {ifn gp csn} 2] [mos quad M8 {ifp gn csn} 2]]
set sw [concat [dummy quad M5 vss] $sw [dummy quad M5 vss]]
set qsinks [centroid [mos quad M9 {csp iq vss} 2] [mos quad M10 {csn iq vss} 2]]
set half [expr {[llength $qsinks] / 2}]
set qsinks [concat [lrange $qsinks 0 $half-1] [mos quad MQD {dq iq vss}] [lrange $qsinks $half end]]
set qbias [concat [mos quad MQCA {iq gp dq}] [mos quad MQCB {iq gn dq}] [mos quad MQ3 {q3 iq vss}] \
    [mos quad MQR1 {vbl vbl xq}]]
set qpb [concat [mos quad MQP3 {q3 q3 vdd}] [mos quad MQP4 {vbl q3 vdd}]]
set qres [concat [res quad RL1 {gp vbl}] [res quad Rxq {xq vss}] [res quad RL2 {gn vbl}]]

# IF loads
set mf [centroid [mos ifload MF1 {ifp il vdd} 2] [mos ifload MF2 {ifn il vdd} 2]]
set half [expr {[llength $mf] / 2}]
set ifl [concat [mos ifload MS1 {ifp vcmfb vdd}] [lrange $mf 0 $half-1] [mos ifload MPL {il il vdd}] \
    [lrange $mf $half end] [mos ifload MS2 {ifn vcmfb vdd}]]

set cin [capcell gm Cin1a]
set cc [capcell quad Cc1a]
foreach {cell name} {gm Cff gm Cbn gm Cbg quad CL1 quad CL2 quad Cbq quad Cbl ifload Cbl} { capcell $cell $name }

# Floorplan
load core -silent
set drawing 1

# Input capacitors on the left, mirrored about y = 0
lassign [capsize $cin 4 2] win hin
set xa 2.5
set gmx(g1) [expr {$xa + $win - 1.0}]
set gmx(g2) [expr {$xa + $win - 3.0}]
capgroup cin1 $xa 1.0 {Cin1a Cin1b Cin1c Cin1d} 2 $cin rfp g1 [expr {$xa - 2.0}] $gmx(g1) {} 3.0
capgroup cin2 $xa [expr {-1.0 - $hin}] {Cin2a Cin2b Cin2c Cin2d} 2 $cin rfn g2 [expr {$xa - 2.0}] $gmx(g2) {} -3.0
pin rfp metal6 [expr {$xa - 2.0}] [lindex $track(cin1,rfp) 0]
pin rfn metal6 [expr {$xa - 2.0}] [lindex $track(cin2,rfn) 0]

# gm: output resistors and loads above the pair on the axis; gate resistors, degeneration, sinks
# and bias below
set xb [expr {$xa + $win + 2.5}]
set rows_gm [list \
    gm_ra n $gmra {m vss} {dp gl dn} \
    gm_load p $loads {dp gl dn} {b3 vbg vdd} \
    gm_pair n $pair {dp vss dn} {g1 s1 g2 s2} \
    gm_rb n $gmrb {g1 x g2} {vbg vss} \
    gm_rs n $rs {s1 vss} {s2} \
    gm_sink n $sinks {s1 s2 dg igm} {vss} \
    gm_bias n $gmbias {igm vbg dg b3 x gl} {vss}]
set y 0
foreach {name well units top bottom} [lrange $rows_gm 0 14] {
    set y [expr {$y + [rowheight $units $top $bottom] / ($name eq "gm_pair" ? 2.0 : 1.0)}]
}
set ytop_gm $y
set wb 0
foreach {name well units top bottom} $rows_gm {
    set y [row $name $well $xb $y $units $top $bottom]
    set wb [expr {max($wb, [rowwidth $units])}]
}
set ybot_gm $y

# gm bias capacitors under the rows, stepped so that their tabs clear each other
set xcap $xb
set ycap [expr {$ybot_gm - 2.0}]
foreach {name inst top bottom} {cff Cff m gl cbn Cbn igm vss cbg Cbg vbg vss} {
    set cell [capcell gm $inst]
    lassign [capsize $cell 1 1] w h
    capgroup $name $xcap [expr {$ycap - $h}] $inst 1 $cell $top $bottom [expr {$xcap + $w + 2.0}] [expr {$xcap + $w - 1.0}]
    set xcap [expr {$xcap + $w + 4.5}]
    set ycap [expr {$ycap - 5.0}]
}
set ybot_gm [expr {min($ybot_gm, $ycap - $h)}]

# channel between gm and the coupling capacitors
set xch [expr {$xb + max($wb, $xcap - $xb) + 1.0}]
set i 0
foreach net {b3 vbg x m gl dg igm s1 vdd s2 vss} { set gmx($net) [expr {$xch + $i}]; incr i }
set xc [expr {$xch + $i + 2.0}]

# dp and dn come down beside the rows above the pair; the capacitors reach them in TopMetal1
set gmx(dp) [expr {$xb + [rowwidth $gmra] + 1.0}]
foreach units [list $loads $pair] { set gmx(dp) [expr {max($gmx(dp), $xb + [rowwidth $units] + 1.0)}] }
set gmx(dn) [expr {$gmx(dp) + 2.0}]

# coupling capacitors, mirrored about y = 0
lassign [capsize $cc 4 2] wc hc
set gmx(csp) [expr {$xc + $wc - 1.0}]
set gmx(csn) [expr {$xc + $wc - 3.0}]
capgroup cc1 $xc 1.0 {Cc1a Cc1b Cc1c Cc1d} 2 $cc dp csp $gmx(dp) $gmx(csp) 3.5 3.5
capgroup cc2 $xc [expr {-1.0 - $hc}] {Cc2a Cc2b Cc2c Cc2d} 2 $cc dn csn $gmx(dn) $gmx(csn) -3.5 -3.5

# quad: PMOS bias, switches, sinks, bias, gate resistors
set gmx(gp) [expr {$xc + $wc + 1.5}]
set xq [expr {$xc + $wc + 3.0}]
set rows_q [list \
    q_pbias p $qpb {vdd} {q3 vbl} \
    q_sw n $sw {ifp vss ifn} {csp gp gn csn} \
    q_sink n $qsinks {csp csn dq iq} {vss} \
    q_bias n $qbias {iq dq gp gn q3 vbl xq} {vss} \
    q_res n $qres {gp gn xq} {vbl vss}]
set y [expr {[rowheight $qpb {vdd} {q3 vbl}] + [rowheight $sw {ifp vss ifn} {csp gp gn csn}] / 2}]
set ytop_q $y
set wq 0
foreach {name well units top bottom} $rows_q {
    set y [row $name $well $xq $y $units $top $bottom]
    set wq [expr {max($wq, [rowwidth $units])}]
}
set ybot_q $y

# LO and bias capacitors under the quad; LO enters from below
set xcap $xq
set ycap [expr {$ybot_q - 2.0}]
foreach {name inst top bottom} {cl1 CL1 lop gp cl2 CL2 lon gn cbq Cbq iq vss cbl Cbl vbl vss} {
    set cell [capcell quad $inst]
    lassign [capsize $cell 1 1] w h
    capgroup $name $xcap [expr {$ycap - $h}] $inst 1 $cell $top $bottom [expr {$xcap + $w + 2.0}] [expr {$xcap + $w - 1.0}]
    set xcap [expr {$xcap + $w + 4.5}]
    set ycap [expr {$ycap - 5.0}]
}
pin lop metal6 [lindex $track(cl1,lop) 1] [lindex $track(cl1,lop) 0]
pin lon metal6 [lindex $track(cl2,lon) 1] [lindex $track(cl2,lon) 0]
set ybot_q [expr {min($ybot_q, $ycap - $h)}]

set xch2 [expr {$xq + max($wq, $xcap - $xq) + 1.0}]
set i 0
foreach net {q3 vbl xq dq gn iq ifp vss ifn vdd} { set quadx($net) [expr {$xch2 + $i}]; incr i }

# IF loads on the right, IF leaves to the right edge
set xi [expr {$xch2 + $i + 1.0}]
set yi [rowheight $ifl {vdd} {ifp ifn il vcmfb}]
set ybot_if [row if_load p $xi [expr {$yi / 2}] $ifl {vdd} {ifp ifn il vcmfb}]
set wi [rowwidth $ifl]
set cell [capcell ifload Cbl]
lassign [capsize $cell 1 1] w h
capgroup if_cbl $xi [expr {$ybot_if - 2.0 - $h}] XCbl 1 $cell vdd il [expr {$xi + $w + 2.0}] [expr {$xi + $w - 1.0}]
set xend [expr {$xi + max($wi, $w + 3.0) + 1.0}]
set ifx(il) [expr {$xend - 0.4}]
set ifx(vdd) [expr {$xend - 1.2}]

# supply rails above and below everything
set ytop [expr {max($ytop_gm, $ytop_q, [lindex $track(cin1,rfp) 0] + 20.0) + 1.0}]
set ybot [expr {min($ybot_gm, $ybot_q, -1.0 - $hin) - 1.5}]
set x0 [expr {$xa - 3.5}]
hwire metal3 $ytop $x0 $xend 1.0
hwire metal3 $ybot $x0 $xend 1.0
set track(rail,vdd) [list $ytop $x0 $xend]
set track(rail,vss) [list $ybot $x0 $xend]

# trunks
trunk g1 $gmx(g1) {cin1 gm_pair gm_rb}
trunk g2 $gmx(g2) {cin2 gm_pair gm_rb}
trunk s1 $gmx(s1) {gm_pair gm_rs gm_sink}
trunk s2 $gmx(s2) {gm_pair gm_rs gm_sink}
trunk b3 $gmx(b3) {gm_load gm_bias}
trunk dg $gmx(dg) {gm_sink gm_bias}
trunk x $gmx(x) {gm_bias gm_rb}
trunk m $gmx(m) {gm_ra cff}
trunk gl $gmx(gl) {gm_ra gm_load gm_bias cff}
trunk vbg $gmx(vbg) {gm_load gm_bias gm_rb cbg}
trunk igm $gmx(igm) {gm_sink gm_bias cbn}
trunk vss $gmx(vss) {gm_ra gm_pair gm_rb gm_rs gm_sink gm_bias cbn cbg rail}
trunk vdd $gmx(vdd) {gm_load rail}
trunk dp $gmx(dp) {gm_ra gm_load gm_pair cc1}
trunk dn $gmx(dn) {gm_ra gm_load gm_pair cc2}
trunk csp $gmx(csp) {cc1 q_sw q_sink}
trunk csn $gmx(csn) {cc2 q_sw q_sink}
trunk q3 $quadx(q3) {q_pbias q_bias}
trunk vbl $quadx(vbl) {q_pbias q_bias q_res cbl}
trunk dq $quadx(dq) {q_sink q_bias}
trunk xq $quadx(xq) {q_bias q_res}
trunk gp $gmx(gp) {q_sw q_bias q_res cl1}
trunk gn $quadx(gn) {q_sw q_bias q_res cl2}
trunk iq $quadx(iq) {q_sink q_bias cbq}
trunk ifp $quadx(ifp) {q_sw if_load}
trunk ifn $quadx(ifn) {q_sw if_load}
trunk vss $quadx(vss) {q_sw q_sink q_bias q_res cbq cbl rail}
trunk vdd $quadx(vdd) {q_pbias rail}
trunk il $ifx(il) {if_load if_cbl}
trunk vdd $ifx(vdd) {if_load if_cbl rail}

# ports on metal, IF and bias currents at the right edge
foreach net {ifp ifn il vcmfb} {
    lappend track(if_load,$net) $xend
    pin $net metal3 $xend [lindex $track(if_load,$net) 0]
}
# tracks, each from its first to its last connection
foreach key [array names track] {
    set xs [lrange $track($key) 1 end]
    hwire metal3 [lindex $track($key) 0] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

pin gp metal4 $gmx(gp) [lindex $track(q_sw,gp) 0]
pin gn metal4 $quadx(gn) [lindex $track(q_sw,gn) 0]
pin iq metal4 $quadx(iq) [lindex $track(q_sink,iq) 0]
pin igm metal4 $gmx(igm) [lindex $track(gm_sink,igm) 0]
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
