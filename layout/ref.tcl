# ulu-fold trimmed reference (bias and trim), drawn in batch Magic with the sizes of build/xschem/

drc off
units microns
set root [pwd]
set out $root/build/layout
file mkdir $out

source $root/layout/lib.tcl

foreach cell {bias trim} { readsizes $cell }

proc dev {cell name {n 1}} { return [mos $cell $name [nets $cell $name] $n] }
proc devm {cell name {n 1}} { return [mosm $cell $name [nets $cell $name] $n] }

# instances of a cell whose names match a pattern, sorted by name
proc instances {cell pattern} {
    global sizes
    set names {}
    foreach key [lsort -dictionary [array names sizes $cell,*]] {
        set name [lindex [split $key ,] 1]
        if {[regexp "^$pattern\$" $name]} { lappend names $name }
    }
    return $names
}

# Centre of unit k of a row drawn at x0 with its top channel at ytop
proc unitcentre {x0 ytop units top k} {
    global pitch_track
    set x [expr {$x0 + 0.8}]
    foreach u [lrange $units 0 $k-1] { set x [expr {$x + [unitwidth $u]}] }
    return [list [expr {$x + [unitwidth [lindex $units $k]] / 2}] \
        [expr {$ytop - [llength $top] * $pitch_track - 0.5 - [rowhalf $units]}]]
}

# A single finger narrower than a via (MSP, 0.15 um): the gate contact covers only the middle of its
# long gate, because at full length its Metal1 comes within 0.145 um of the contacts (M1.b), and each
# of the row's vias, which would hang off the contact, is redrawn centred on it.
proc narrow {cell name} {
    global sizes
    set unit [lindex [dev $cell $name] 0]
    lassign [lindex $unit 1] - p fw nf
    set model [dict get $sizes($cell,$name) model]
    lset unit 1 0 [gen $model w $fw l [param $cell $name l] nf 1 conn_gates 0 viagate 0 viasrc 0 viadrn 0 polycov 50]
    return [list $unit]
}
proc narrowfix {row x0 ytop units top k} {
    global bbox
    lassign [unitcentre $x0 $ytop $units $top $k] xc yc
    lassign [lindex $units $k] - info - nets
    lassign $info cell p
    set dside [expr {[ty $row [lindex $nets 0]] > $yc ? 1 : -1}]
    set reach [expr {[lindex $bbox($cell) 3] + 0.45}]
    foreach i {0 1} side [list $dside [expr {-$dside}]] {
        set xi [expr {$xc + ($i - 0.5) * $p}]
        box values [snap [expr {$xi - 0.15}]]um [snap [expr {$yc - 0.5}]]um [snap [expr {$xi + 0.15}]]um [snap [expr {$yc + 0.5}]]um
        erase via1
        erase metal2
        via 1 $xi $yc
        vwire metal2 $xi $yc [expr {$yc + $side * $reach}]
    }
}

# Rows side by side form a tier, top-aligned (or bottom-aligned) so that a net at the same place in
# their channels can be bridged across the gaps.
proc tier {ybot rows {align top}} {
    global span
    set h 0
    foreach r $rows {
        lassign $r name well x units top bottom
        set h [expr {max($h, [rowheight $units $top $bottom])}]
    }
    foreach r $rows {
        lassign $r name well x units top bottom
        set ytop [expr {$align eq "top" ? $ybot + $h : $ybot + [rowheight $units $top $bottom]}]
        row $name $well $x $ytop $units $top $bottom
        set span($name) [list $x [expr {$x + [rowwidth $units]}]]
    }
    return [expr {$ybot + $h}]
}

# middle of the stretch that every named row spans
proc mid {args} {
    global span
    set lo -1e9
    set hi 1e9
    foreach r $args {
        set lo [expr {max($lo, [lindex $span($r) 0])}]
        set hi [expr {min($hi, [lindex $span($r) 1])}]
    }
    if {$lo > $hi} { error "$args share no stretch" }
    return [expr {($lo + $hi) / 2}]
}

# metal4 taken by a via stack at x y
proc reserve {net x y} {
    global metal4
    lappend metal4 [list $x [expr {$y - 0.5}] [expr {$y + 0.5}] $net]
}

# Trim array: one row, mirror-symmetric about the diode units, so that every leg has its centroid
# there. The legs' pairs are spread from the diodes outwards by their share of the half row, and a
# leg with an odd count puts one unit on the axis.
set diodes [instances trim MD\[0-9\]+]
set axis {}
set spread {}
foreach leg [lsort -unique [lmap name [instances trim MU.*] {regsub {_[0-9]+$} $name ""}]] {
    set names [instances trim ${leg}_\[0-9\]+]
    set pairs [expr {[llength $names] / 2}]
    if {[llength $names] % 2} {
        if {[llength $axis]} { error "trim: more than one leg with an odd unit count" }
        set axis [lindex $names end]
    }
    for {set i 0} {$i < $pairs} {incr i} {
        lappend spread [list [expr {($i + 0.5) / $pairs}] [lindex $names [expr {2 * $i}]] \
            [lindex $names [expr {2 * $i + 1}]]]
    }
}
set left {}
set right {}
foreach pair [lsort -real -index 0 $spread] {
    lappend left [lindex $pair 1]
    lappend right [lindex $pair 2]
}
set nd [expr {[llength $diodes] / 2}]
set order [concat [lreverse $left] [lrange $diodes 0 $nd-1] $axis [lrange $diodes $nd end] $right]
set tu [dummy trim [lindex $diodes 0] vdd]
foreach name $order { lappend tu {*}[dev trim $name] }
lappend tu {*}[dummy trim [lindex $diodes 0] vdd]

# leg switches and the trim inverters
set sw {}
foreach name [instances trim MS.*] { lappend sw {*}[devm trim $name] }
set ni [concat [lmap name [instances trim MNI.*] {lindex [dev trim $name] 0}] [dev trim MOG]]
set pi [lmap name [instances trim MPI.*] {lindex [dev trim $name] 0}]

# beta multiplier: MN2 about MN1 with the trim output MTR on the axis, MP1 inside MP2
set mn1 [dev bias MN1 2]
set mn2 [dev bias MN2 4]
set bn12 [concat [dummy bias MN1 vss] [lrange $mn2 0 1] [lrange $mn1 0 0] [dev bias MTR] [lrange $mn1 1 1] \
    [lrange $mn2 2 3] [dummy bias MN1 vss]]
set mtrc [dev bias MTRC 2]
set bnc [concat [dummy bias MN1C vss] [dev bias MNE] [dev bias MNCB] [lrange $mtrc 0 0] \
    [centroid [dev bias MN1C 4] [dev bias MN2C 4]] [lrange $mtrc 1 1] [dummy bias MN1C vss] \
    [dev bias MSN] [dev bias MSNC]]
set bp1 [concat [dummy bias MP1 vdd] [dev bias MPC] [centroid [dev bias MP2 2] [dev bias MP1 2]] \
    [dev bias MPB] [dummy bias MP1 vdd]]

# temperature-flat branch and the outputs, each mirror beside its diode
set miq [dev bias MIQ 4]
set bp2 [concat [dummy bias MIQ vdd] [lrange $miq 0 0] [dev bias MCM] [lrange $miq 1 1] [dev bias MQD] \
    [lrange $miq 2 2] [dev bias MQX] [lrange $miq 3 3] [dummy bias MIQ vdd]]
set bn3 [concat [dummy bias MB vss] [dev bias MA] [dev bias MSK] [dev bias MB] [dev bias MIL] [dummy bias MB vss]]

# Start-up, power-down switches and the pd inverter. The start-up's NAND stack (MSN, MSNC) sits at
# the end of bnc, because a series pair needs sd and vss on the same side of its row.
set bns [concat [dev bias MSU] [dev bias MSUS] [dev bias MRES] [dev bias MPDN] \
    [dev bias MXN] [dev bias MXY] [dev bias MOQ] [dev bias MOC]]
set bp3 [concat [narrow bias MSP] [narrow bias MSPC] [dev bias MPDP] [dev bias MXP] [dev bias MXC] \
    [dev bias MXQ] [dev bias MOL]]

# resistors upright, the long ones in segments
set res [concat [res bias R1 [nets bias R1]] [resn bias RE [nets bias RE] 4] [resn bias RZ [nets bias RZ] 2] \
    [resn bias R2 [nets bias R2] 3] [res bias RSU [nets bias RSU]]]

set cy [capcell bias CYa]

# Floorplan
load ref -silent
set drawing 1

# vss rail and the pd line under everything
set track(rail,vss) [list 0.5]
set track(pdbus,pd) [list 1.5]
set y1 2.0

# trim: inverters, then the unit row; resistors at the right over two tiers
set xpi 0.5
set xni [expr {$xpi + [rowwidth $pi] + 1.0}]
set xtu [expr {$xni + [rowwidth $ni] + 1.0}]
foreach net {s3b s2b s1b s0b trim3 trim2 trim1 trim0} { set share(pi,$net) ni }
set y2 [tier $y1 [list \
    [list ni n $xni $ni {s3b s2b s1b s0b igm} {vss trim3 trim2 trim1 trim0 pd}] \
    [list pi p $xpi $pi {. . . . vdd} {. . . . . .}] \
    [list tu p $xtu $tu {vdd} {itrim nb n3 n2 n1 n0}]]]

# switches over the inverters and the units' left end, then cascodes, start-up and pd switches
set xsw [expr {$xtu + 11.0 - [rowwidth $sw]}]
set xbnc [expr {$xsw + [rowwidth $sw] + 1.0}]
set xbp3 [expr {$xbnc + [rowwidth $bnc] + 1.0}]
set xbns [expr {$xbp3 + [rowwidth $bp3] + 1.0}]
# the resistors clear both tiers they span, whatever the unit count
set xres [expr {max($xtu + [rowwidth $tu], $xbns + [rowwidth $bns]) + 1.0}]
set y3 [tier [expr {$y2 + 0.3}] [list \
    [list sw p $xsw $sw {igm vdd} {vss s3b s2b s1b s0b nb n3 n2 n1 n0}] \
    [list bnc n $xbnc $bnc {ce2 itrim . sdn vn vp vcn} {ce n1 n2 ntr vss sd}] \
    [list bp3 p $xbp3 $bp3 {ce2 vq il . vn vp vcn sd pdb pd} {vdd}] \
    [list bns n $xbns $bns {ce2 re0 y nsu vn vp iq sd pdb pd icm} {vss nsx}]]]
foreach name {MSP MSPC} {
    narrowfix bp3 $xbp3 $y3 $bp3 {ce2 vq il . vn vp vcn sd pdb pd} [lsearch -index 2 $bp3 $name]
}
set restop {ce2 re0 y nsu ns yz x .}
set resbot {vss .}
resjoins res $y3 $res $restop $resbot
row res r $xres $y3 $res $restop $resbot
set span(res) [list $xres [expr {$xres + [rowwidth $res]}]]
if {$y3 - [rowheight $res $restop $resbot] < $y1} { error "resistors reach below the first tier" }
foreach net {vn vp} { bridge $net {bnc bp3 bns} }
bridge vcn {bnc bp3}
foreach net {sd pdb pd} { bridge $net {bp3 bns} }

# MSNC's drain is on bnc's bottom sd track: metal4 in the gap to bp3 lifts it to the top sd track
set xsd [expr {([lindex $span(bnc) 1] + [lindex $span(bp3) 0]) / 2}]
foreach row {bnc bp3} {
    lappend track($row,sd) $xsd
    via 3 $xsd [ty $row sd]
}
vwire metal4 $xsd [ty bnc sd] [ty bp3 sd] 0.3
lappend metal4 [list $xsd [ty bnc sd] [ty bp3 sd] sd]
bridge ce2 {bnc bp3 bns res}
foreach net {re0 y nsu} { bridge $net {bns res} }

# beta multiplier's NMOS, the flat branch's NMOS under the outputs, then the PMOS rows
set y4 [tier [expr {$y3 + 0.3}] [list [list bn12 n 0.5 $bn12 {vss ns vn} {n1 n2 ntr}]]]
set xbn3 [expr {0.5 + [rowwidth $bn12] - [rowwidth $bn3]}]
set y5 [tier [expr {$y4 + 0.3}] [list [list bn3 n $xbn3 $bn3 {y x vq il vn} {vss}]]]
set xbp2 [expr {0.5 + [rowwidth $bp1] + 1.0}]
set y6 [tier [expr {$y5 + 0.3}] [list \
    [list bp1 p 0.5 $bp1 {vdd} {vp vn vcn y}] \
    [list bp2 p $xbp2 $bp2 {vdd} {vq iq icm y x}]] bottom]
bridge y {bp1 bp2}

# vdd rail over everything
set xend [expr {$xres + [rowwidth $res] + 0.3}]
set ytop [expr {$y6 + 1.3}]
set track(rail,vdd) [list [expr {$ytop - 0.5}]]
lappend track(rail,vss) 0.5 [expr {$xend - 0.5}]
lappend track(rail,vdd) 0.5 [expr {$xend - 0.5}]

# the flat branch's capacitor over the right end of the bias rows, its top plate tabbed onto the
# resistors' yz track
lassign [capsize $cy 4 2] wcy hcy
set xcy [expr {[lindex $span(bn12) 1] - $wcy}]
set ycy [expr {$ytop - 1.0 - $hcy}]
caparray cy $xcy $ycy {bias CYa} [instances bias CY.] 2
set xtab [expr {$xcy + $wcy + 1.5}]
captab cy yz $xtab [ty res yz] res,yz
reserve yz $xtab [ty res yz]
set xcyvss [expr {$xcy + $wcy / 2}]
captab cy vss $xcyvss [ty bn12 vss] bn12,vss
reserve vss $xcyvss [ty bn12 vss]

# ports at the bottom edge: trim bits and pd
set x 1.5
foreach net {trim3 trim2 trim1 trim0} {
    edgepin $net ni,$net $x 0
    set x [expr {$x + 1.0}]
}
edgepin pd pdbus,pd $x 0

# trim trunks
foreach net {s3b s2b s1b s0b} { freetrunk $net [mid ni sw] {ni sw} }
set xigm [freetrunk igm [mid ni sw] {ni sw} $ytop]
edgepin igm sw,igm $xigm $ytop
foreach net {nb n3 n2 n1 n0} { freetrunk $net [mid tu sw] {tu sw} }
freetrunk itrim [mid tu bnc] {tu bnc}
freetrunk pd [mid ni] {ni pdbus}
freetrunk pd [mid bp3] {bp3 pdbus}

# bias trunks
foreach net {vn vp vcn} { freetrunk $net [mid bnc bp1] {bnc bp1} }
freetrunk vn [mid bnc bn12] {bnc bn12}
freetrunk vn [mid bn3] {bn12 bn3}
foreach net {n1 n2 ntr} { freetrunk $net [mid bnc] {bnc bn12} }
freetrunk ns [mid bn12 res] {bn12 res}
freetrunk y [mid bns bn3] {bns bn3}
freetrunk y [mid bn3 bp2] {bn3 bp2}
freetrunk x [mid res bn3] {res bn3}
freetrunk x [mid bn3 bp2] {bn3 bp2}
freetrunk vq [mid bp3 bn3 bp2] {bp3 bn3 bp2}
set xil [freetrunk il [mid bp3 bn3] {bp3 bn3} $ytop]
edgepin il bn3,il $xil $ytop
foreach net {iq icm} {
    set xo [freetrunk $net [mid bns bp2] {bns bp2} $ytop]
    edgepin $net bp2,$net $xo $ytop
}

# supplies
freetrunk vdd [mid pi] {pi bp1 rail}
freetrunk vdd [mid tu sw] {tu sw}
freetrunk vdd [mid tu bp3 bp2] {tu bp3 bp2 rail}
freetrunk vss [mid ni sw] {rail ni sw}
freetrunk vss [mid bnc] {rail bnc bn12}
# This trunk takes the column of the capacitor's vss tab, because a column of its own beside the
# tab can leave a Metal4 notch (M4.b).
freetrunk vss $xcyvss {rail bns bn12 bn3}
freetrunk vss [mid res] {rail res}

checktracks
tracks
rect metal3 0 0 $xend 1.0
rect metal3 0 [expr {$ytop - 1.0}] $xend $ytop

# probes for the benches, and the supply ports at the rails' right ends
tag nsu metal3 [lindex $span(res) 0] [ty res nsu]
tag vcn metal3 [lindex $span(bp3) 0] [ty bp3 vcn]
pin vdd metal3 [expr {$xend - 0.2}] [ty rail vdd]
pin vss metal3 [expr {$xend - 0.2}] [ty rail vss]

finish ref {igm iq icm il trim3 trim2 trim1 trim0 pd vdd vss}
quit -noprompt
