# ulu-fold core (gm, coupling capacitors, quad, IF loads) drawn with the kit's device generators
#
# Run in batch Magic from the repository root, with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Sizes come from build/xschem/{gm,quad,ifload}.spice; placement follows the generated cells.

drc off
units microns
set root [pwd]
set out $root/build/layout
file mkdir $out

# device sizes from the schematics
proc readsizes {cell} {
    global root size
    set f [open $root/build/xschem/$cell.spice]
    foreach line [split [read $f] \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        foreach {- key value} [regexp -all -inline {\m(w|l|ng|m)=([0-9.eE+-]+)u?} $line] {
            dict set size($cell,$name) $key $value
        }
    }
    close $f
}
foreach cell {gm quad ifload} { readsizes $cell }

proc sz {cell name key} {
    global size
    if {![info exists size($cell,$name)]} { error "$name not in $cell.spice" }
    if {[dict exists $size($cell,$name) m] && [dict get $size($cell,$name) m] != 1} {
        error "$cell $name: draw m > 1 as separate instances"
    }
    if {$key eq "ng" && ![dict exists $size($cell,$name) ng]} { return 1 }
    return [dict get $size($cell,$name) $key]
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
    set one [gen $model w $fw l $l nf 1 conn_gates 1 viagate 0]
    set two [gen $model w $fw l $l nf 2 conn_gates 1 viagate 0]
    set cell [gen $model w $fw l $l nf $nf conn_gates 1 viagate 0]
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
    return [expr {2 * ($hh + 1.75) + ([llength $top] + [llength $bottom]) * $pitch_track + 1.0}]
}

# draw a row whose top track channel starts at ytop, left ring edge at x0; returns the row's bottom
proc row {name well x0 ytop units top bottom} {
    global bbox lane gap pitch_track trk ring
    set hh 0
    foreach u $units { set hh [expr {max($hh, [unithalf $u])}] }
    set rh [expr {$hh + 1.75}]
    set yc [expr {$ytop - [llength $top] * $pitch_track - 0.5 - $rh}]
    set ybot [expr {$yc - $rh - 0.5 - [llength $bottom] * $pitch_track}]
    set width 1.6
    foreach u $units { set width [expr {$width + [unitwidth $u]}] }
    set x1 [expr {$x0 + $width}]
    set supply [expr {$well eq "n" ? "vss" : "vdd"}]

    # tracks
    set i 0
    foreach net $top {
        set y [expr {$ytop - ($i + 0.5) * $pitch_track}]
        set trk($name,$net) [list $y $x0 $x1]
        hwire metal3 $y $x0 $x1
        incr i
    }
    set i 0
    foreach net $bottom {
        set y [expr {$ybot + ($i + 0.5) * $pitch_track}]
        set trk($name,$net) [list $y $x0 $x1]
        hwire metal3 $y $x0 $x1
        incr i
    }

    # tie ring, joined to the supply track
    box values [snap [expr {$x0 + 0.4}]]um [snap [expr {$yc - $rh + 0.4}]]um \
        [snap [expr {$x1 - 0.4}]]um [snap [expr {$yc + $rh - 0.4}]]um
    if {$well eq "n"} { sg13g2::subconn_guard_draw } else { sg13g2::nwell_draw }
    set ring($name) [list [expr {$x0 + 0.4}] [expr {$yc - $rh + 0.4}] [expr {$x1 - 0.4}] [expr {$yc + $rh - 0.4}]]
    foreach xr [list [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]] {
        set yr [expr {$yc + $rh - 0.4}]
        set yt [lindex $trk($name,$supply) 0]
        if {$yt < $yc} { set yr [expr {$yc - $rh + 0.4}] }
        via 1 $xr $yr
        vwire metal2 $xr $yr $yt
        via 2 $xr $yt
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
            # straps: drains (even columns) to one side, sources (odd) to the other
            set xdmax $xd
            set xsmin $xs
            for {set i 0} {$i <= $nf} {incr i} {
                set xi [expr {$xc + ($i - $nf / 2.0) * $p}]
                if {$i % 2 == 0} {
                    vwire metal2 $xi $yc $ybd
                    set xdmax [expr {max($xdmax, $xi)}]
                } else {
                    vwire metal2 $xi $yc $ybs
                    set xsmin [expr {min($xsmin, $xi)}]
                }
            }
            hwire metal2 $ybd $xd $xdmax
            hwire metal2 $ybs $xsmin $xs
            riser $name $xd $ybd $d
            riser $name $xs $ybs $s
            # gate: metal1 out of the gate bar past the strap, then metal2
            set yt [lindex $trk($name,$g) 0]
            set gs [expr {$yt > $yc ? 1 : -1}]
            set ygb [expr {$yc + $gs * ($fw / 2 + 0.22)}]
            set ygv [expr {$yc + $gs * ($cellhh + 1.05)}]
            vwire metal1 $xc $ygb $ygv
            via 1 $xc $ygv
            riser $name $xc $ygv $g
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
    global trk
    set yt [lindex $trk($row,$net) 0]
    vwire metal2 $x $y $yt
    via 2 $x $yt
}

# Capacitor groups: units in an array, bottom plates (metal5) and top plates (TopMetal1) joined
proc capgroup {name x0 y0 units cols cell top bottom} {
    global bbox plate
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
    for {set c 0} {$c < $cols} {incr c} {
        set xc [expr {$x0 + $side / 2 + $c * $step}]
        rect metal6 [expr {$xc - 1.0}] [expr {$y0 + $side / 2}] [expr {$xc + 1.0}] [expr {$y0 + $side / 2 + ($rows - 1) * $step}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y0 + $side / 2 + $r * $step}]
        rect metal6 [expr {$x0 + $side / 2}] [expr {$yc - 1.0}] [expr {$x0 + $side / 2 + ($cols - 1) * $step}] [expr {$yc + 1.0}]
    }
    set plate($name,$bottom) [list 5 $x0 $y0 $x1 $y1]
    set plate($name,$top) [list 6 [expr {$x0 + $side / 2}] [expr {$y0 + $side / 2}] \
        [expr {$x0 + $side / 2 + ($cols - 1) * $step}] [expr {$y0 + $side / 2 + ($rows - 1) * $step}]]
    return [list $x1 $y1]
}

# Vertical metal4 trunk at x joining a net's tracks and plates in the named groups.
# A top plate reaches it in TopMetal1 at height y (default: the plate's middle).
proc trunk {net x groups {ytop {}}} {
    global trk plate
    set ys {}
    foreach group $groups {
        if {[info exists trk($group,$net)]} {
            lassign $trk($group,$net) y x1 x2
            if {$x < $x1} { hwire metal3 $y $x $x1 } elseif {$x > $x2} { hwire metal3 $y $x2 $x }
            via 3 $x $y
            lappend ys $y
        } elseif {[info exists plate($group,$net)]} {
            lassign $plate($group,$net) layer x1 y1 x2 y2
            if {$ytop ne ""} { set y $ytop } else { set y [expr {($y1 + $y2) / 2}] }
            if {$layer == 5} {
                if {$x < $x1 + 0.5 || $x > $x2 - 0.5} { error "trunk $net at $x misses plate $group" }
                via 4 $x $y
            } else {
                rect metal6 [expr {min($x, $x1)}] [expr {$y - 1.0}] [expr {max($x, $x2)}] [expr {$y + 1.0}]
                via 5 $x $y
                via 4 $x $y
            }
            lappend ys $y
        } else {
            error "$net has nothing in $group"
        }
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

proc pin {net layer x y} {
    global pins
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    lappend pins $net
}
