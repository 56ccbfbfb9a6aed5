#------------------------------------------------------------------------------
# llano_ring.tcl  layout of the three-stage starved ring
#------------------------------------------------------------------------------

snap internal
drc off
box 0 0 1um 1um
set internalPerUm [lindex [box values] 2]

#------------------------------------------------------------------------------
# Floorplan, um
#------------------------------------------------------------------------------
# Each stage is a column from the VSS rail to the VDD rail: bottom starver,
# NMOS switch, node channel, PMOS switch, top starver. The switch pair's
# drains face the channel, so each node crosses it once on a short metal2
# spine. The node tracks run on metal3 in the channel without shields: the
# middle track couples to both others, about 1 fF more than the outer two,
# and the phase row reads about 1 ps for it, while shields would load every
# node with more than they remove. The stage's width sets the pitch.
# The top starvers sit 4.85 um over the PMOS switch row, which leaves poly
# spacing between their gates and the switch's upper gate contacts.

set vssRail     0.0
set nsBottom    1.0
set qStrap      3.4
set nwBottom    3.8
set nwTop       5.8
set nRingTop    6.8
set pwBottom    10.0
set pStrap      [expr {$pwBottom + 4.4}]
set psBottom    [expr {$pwBottom + 4.85}]
set vddRail     [expr {$psBottom + 5.0}]
set vssLine     2.0
set vddLine     [expr {$psBottom + 2.0}]
set trackPitch  1.2

set channelMid [expr {round(($nwTop + 0.39 + $pwBottom - 0.435) * 100) / 200.0}]
array set track [list \
    N3 [expr {$channelMid - $trackPitch}] \
    N2 $channelMid \
    N1 [expr {$channelMid + $trackPitch}]]

# Stage k drives node k from node k-1. PA, PB, PC tap N1, N3, N2, and the
# tap of each column reads its node from the tracks, so the ports leave the
# row in the order PA, PB, PC.
set stageIn  {N3 N1 N2}
set stageOut {N1 N2 N3}
set tapNode  {N1 N3 N2}
set tapPort  {PA PB PC}

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    set coords {}
    foreach v [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                    [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        lappend coords [format %.3fum $v]
    }
    box {*}$coords
    paint $layer
}

proc hbar {layer y x0 x1 {half 0.16}} {
    rect $layer [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
}

proc vbar {layer x y0 y1 {half 0.14}} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Vias sit on metal that runs on past the cut in the direction of the wire,
# as the one-direction overlap rules ask.
proc via1 {x y {along v}} {
    lassign [expr {$along eq "v" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal3 from one metal2 strap to another, over the lines between them
proc riser {x y0 y1} {
    foreach y [list $y0 $y1] {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    vbar m3 $x [expr {min($y0, $y1) - 0.2}] [expr {max($y0, $y1) + 0.2}] 0.2
}

proc tag {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------
# The generator puts the lower-left corner of the device's bounding box at the
# box. That corner lies 0.18 um left of the diffusion in the PMOS well, and
# below it by the gate extension or by the poly contact row. The last two
# arguments give the metal1 cover of the even and odd columns in percent of
# the column, held at the bottom with + and at the top with -.
#
# Below 0.26 um the generator puts the gate contacts of a multi-finger
# device on alternate sides, finger 0 at the bottom. Such a device gets no
# gate metal from the generator. A poly bar joins the fingers on the pads
# side, and mcon is added on that side's pads only, so that source and drain
# metal1 can pass over the other side's pads.

proc device {name type w l nf pads x y {evenVia 100} {oddVia 100}} {
    global dev internalPerUm
    set pmos [string match p* $type]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set mx [expr {$pmos ? 0.18 : 0.0}]
    if {$pads eq "top" && !$alternate} {
        set my [expr {$pmos ? 0.31 : 0.13}]
    } else {
        set my [expr {$pmos ? 0.5 : 0.44}]
    }
    set x0 [format %.3fum [expr {$x - $mx}]]
    set y0 [format %.3fum [expr {$y - $my}]]
    box $x0 $y0 $x0 $y0

    set p [sky130::sky130_fd_pr__${type}_defaults]
    set p [dict merge $p [dict create w $w l $l nf $nf guard 0 \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}] \
        viadrn $evenVia viasrc $oddVia]]
    if {$alternate} { dict set p viagate 0 }
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p

    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) / double($internalPerUm) - 2 * $mx}]
    set gap [expr {$pmos ? 0.205 : 0.16}]
    set pad [expr {$pads eq "top" ? $y + $w + $gap + 0.115 : $y - $gap - 0.115}]
    set dev($name) [dict create x $x y $y w $w nf $nf pad $pad \
        pitch [expr {($width - 0.29) / $nf}] half [expr {max($l - 0.04, 0.29) / 2}]]

    if {$alternate} {
        set near [expr {$pads eq "top" ? $y + $w + 0.11 : $y - 0.11}]
        set far  [expr {$pads eq "top" ? $pad + 0.165 : $pad - 0.165}]
        rect poly [expr {[gate $name 0] - 0.165}] $near [expr {[gate $name [expr {$nf - 1}]] + 0.165}] $far
        for {set i [expr {$pads eq "top"}]} {$i < $nf} {incr i 2} {
            rect mcon [expr {[gate $name $i] - 0.085}] [expr {$pad - 0.085}] \
                      [expr {[gate $name $i] + 0.085}] [expr {$pad + 0.085}]
        }
    }
}

proc field {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# source or drain column i, counted from the left
proc sd {name i} {
    return [expr {[field $name x] + 0.145 + $i * [field $name pitch]}]
}

proc gate {name i} {
    return [expr {[sd $name $i] + [field $name pitch] / 2}]
}

proc rightEdge {name} {
    return [expr {[sd $name [field $name nf]] + 0.145}]
}

# metal1 over the poly contacts of one or more devices in a row
proc gatebar {first last} {
    set y [field $first pad]
    rect m1 [expr {[gate $first 0] - [field $first half]}] [expr {$y - 0.115}] \
            [expr {[gate $last [expr {[field $last nf] - 1}]] + [field $last half]}] [expr {$y + 0.115}]
}

# Source or drain columns carried on metal1 to a strap or rail. The wire
# starts 0.3 um inside the diffusion to meet a column's short contact stub.
proc torail {name columns y} {
    foreach i $columns {
        set x [sd $name $i]
        if {$y > [field $name y]} {
            set edge [expr {[field $name y] + [field $name w] - 0.3}]
        } else {
            set edge [expr {[field $name y] + 0.3}]
        }
        rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
    }
}

# source or drain columns dropped through via1 onto metal2 at y
proc tovia {name columns y} {
    foreach i $columns { via1 [sd $name $i] $y }
}

# source or drain columns carried on metal2 from y to a supply line
proc toline {name columns y line} {
    foreach i $columns {
        via1 [sd $name $i] $y
        if {$y != $line} {
            vbar m2 [sd $name $i] [expr {min($y, $line)}] [expr {max($y, $line)}]
        }
    }
}

proc strap {name columns y} {
    hbar m2 $y [sd $name [lindex $columns 0]] [sd $name [lindex $columns end]]
    tovia $name $columns $y
}

proc evens {nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i 2} { lappend list $i }
    return $list
}

proc odds {nf} {
    set list {}
    for {set i 1} {$i <= $nf} {incr i 2} { lappend list $i }
    return $list
}

proc every {nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} { lappend list $i }
    return $list
}

# dummy gates tied to column 0, which the caller ties to the supply
proc dummygate {name} {
    set nf [field $name nf]
    set y [field $name pad]
    rect m1 [expr {[sd $name 0] - 0.115}] [expr {$y - 0.115}] \
            [expr {[gate $name [expr {$nf - 1}]] + [field $name half]}] [expr {$y + 0.115}]
    set edge [expr {$y > [field $name y] ? [field $name y] + [field $name w] : [field $name y]}]
    rect m1 [expr {[sd $name 0] - 0.115}] $edge [expr {[sd $name 0] + 0.115}] $y
}

#------------------------------------------------------------------------------
# Guard rings
#------------------------------------------------------------------------------
# Tap rings on the centre line x0 y0 x1 y1. Sides between two bands carry no
# metal1, so that gate and pin wiring may cross them.

proc ring {x0 y0 x1 y1 tap contact metalSides} {
    set sides [dict create \
        bottom [list $x0 $y0 $x1 $y0] top [list $x0 $y1 $x1 $y1] \
        left [list $x0 $y0 $x0 $y1] right [list $x1 $y0 $x1 $y1]]
    foreach layer [list $tap li m1 $contact mcon] half {0.205 0.085 0.175 0.085 0.085} \
            inset {-0.205 -0.085 -0.175 0.3 0.3} {
        dict for {side line} $sides {
            if {$layer in {m1 mcon} && $side ni $metalSides} continue
            lassign $line ax ay bx by
            if {$ax == $bx} {
                rect $layer [expr {$ax - $half}] [expr {$ay + $inset}] [expr {$ax + $half}] [expr {$by - $inset}]
            } else {
                rect $layer [expr {$ax + $inset}] [expr {$ay - $half}] [expr {$bx - $inset}] [expr {$ay + $half}]
            }
        }
    }
}

#------------------------------------------------------------------------------
# Ring stage
#------------------------------------------------------------------------------
# Switch rows, left to right: standby device, helper, switch, input spine,
# output spine, tap, tap spine. The input spine sits on the switches' last
# gate, next to the output spine, so that the node tracks need span only two
# pitches and the spine gaps. The tap spine lies right of the tap's output,
# away from the output spine, because in two columns the two carry different
# nodes. Placed between them it added 0.6 fF between N2 and N3 and 2.4 ps of
# phase error. Source and drain columns keep only the metal1 stub that their
# via or strap needs, at the end facing it: full-height metal1 beside the
# gates and the next columns loads each ring node by about 3 fF more.
# The standby gates of XKE and XKH share a spine at the left of the column,
# which the top cell ties to EN or to VDD, so that the three columns are
# drawn alike.

load llano_ring_stage
device XNS  nfet_01v8     2    0.35 12 bottom 0.3 $nsBottom 27 -27
device XKE  nfet_01v8     2    0.15 2  top    0.3 $nwBottom +60 -5
device XKN  nfet_01v8     0.84 0.5  1  top    [expr {[rightEdge XKE] + 0.3}] [expr {$nwTop - 0.84}] +50 -1
device XNW  nfet_01v8_lvt 2    0.2  8  top    [expr {[rightEdge XKN] + 0.3}] $nwBottom +30 -1
set pinIn [gate XNW 7]
set pinEnable [gate XKE 1]

device XPS  pfet_01v8_lvt 4    0.35 12 top    0.3 $psBottom 15 +15
device XKH  pfet_01v8     1    0.15 1  bottom [expr {$pinEnable - 0.365}] $pwBottom
device XKP  pfet_01v8     0.84 0.5  1  bottom [expr {[rightEdge XKH] + 0.3}] $pwBottom -40 +1
device XPW  pfet_01v8     4    0.15 5  bottom [expr {$pinIn - 0.145 - 4.5 * ([field XNW pitch] - 0.05)}] $pwBottom -15 +1
set pinOut [expr {$pinIn + 1.045}]
set x [expr {$pinOut + 0.72}]
device XTN  nfet_01v8     2    0.3  2  top    $x $nwBottom +27 -1
device XTP  pfet_01v8     3    0.3  2  bottom $x $pwBottom -18 +1
set pinTap [sd XTP 1]
set pinTapIn [expr {[sd XTP 2] + 0.65}]
set pitch [expr {max($pinTapIn + 0.3, [rightEdge XNS] + 0.5)}]

# starvers: sources to the supply lines, drains on metal1 to the P and Q straps
toline XNS [evens 12] $vssLine $vssLine
toline XPS [evens 12] $vddLine $vddLine
torail XNS [odds 12] $qStrap
torail XPS [odds 12] $pStrap
torail XNW [evens 8] $qStrap
torail XPW [evens 5] $pStrap
hbar m1 $qStrap [sd XNS 1] [sd XNS 11] 0.15
hbar m1 $pStrap [sd XPS 1] [sd XPS 11] 0.15

# helper sources onto K, standby and tap sources to the supply lines
set yN [expr {$nwTop - 0.23}]
set yP [expr {$pwBottom + 0.23}]
hbar m1 [expr {$nwTop - 0.76}] [sd XKE 0] [sd XKN 0] 0.14
toline XKE 1 [expr {$nwTop - 0.2}] $vssLine
toline XKH 0 $yP $vddLine
toline XKP 0 [expr {$pwBottom + 0.7}] $vddLine
toline XTN {0 2} [expr {$nwBottom + 0.3}] $vssLine
toline XTP {0 2} [expr {$pwBottom + 2.65}] $vddLine

# switch drains onto the output straps
hbar m2 $yN [sd XKN 1] $pinOut
hbar m2 $yP [sd XKH 1] $pinOut
via1 [sd XKN 1] $yN
tovia XNW [odds 8] $yN
via1 [sd XKH 1] $yP
via1 [sd XKP 1] $yP
tovia XPW [odds 5] $yP

# gates
gatebar XKN XNW
gatebar XKP XPW
foreach name {XTN XTP} {
    set y [field $name pad]
    rect m1 [expr {$pinTapIn - 0.16}] [expr {$y - 0.115}] \
            [expr {[gate $name 0] + [field $name half]}] [expr {$y + 0.115}]
}

# spines across the channel
vbar m2 $pinEnable [field XKE pad] [field XKH pad]
via1 $pinEnable [field XKE pad] h
via1 $pinEnable [field XKH pad] h
vbar m2 $pinIn [field XNW pad] [field XPW pad]
via1 $pinIn [field XNW pad] h
via1 $pinIn [field XPW pad] h
vbar m2 $pinOut $yN $yP
vbar m2 $pinTapIn [field XTN pad] [field XTP pad]
via1 $pinTapIn [field XTN pad] h
via1 $pinTapIn [field XTP pad] h
vbar m2 $pinTap $yN $yP
via1 $pinTap $yN
via1 $pinTap $yP

#------------------------------------------------------------------------------
# Dummy column
#------------------------------------------------------------------------------
# One column at each end of the row, each device shorted to its supply.

load llano_ring_dummy
device XDSN nfet_01v8     2 0.35 2 top    0.3 $nsBottom
device XDTN nfet_01v8     2 0.3  2 top    0.3 $nwBottom
device XDTP pfet_01v8     3 0.3  2 bottom 0.3 $pwBottom
device XDSP pfet_01v8_lvt 4 0.35 2 bottom 0.3 $psBottom
foreach name {XDSN XDTN XDTP XDSP} { dummygate $name }
toline XDSN [every 2] $vssLine $vssLine
toline XDSP [every 2] $vddLine $vddLine
toline XDTN [every 2] [expr {$nwBottom + 0.5}] $vssLine
toline XDTP [every 2] [expr {$pwBottom + 2.5}] $vddLine
set dummyWidth [expr {[rightEdge XDSN] + 0.8}]

#------------------------------------------------------------------------------
# Top cell: bias mirrors
#------------------------------------------------------------------------------
# The diode row holds a dummy pair, the 24 diode units, the NMOS diode's
# mirror and a dummy pair. The diode's drains are its even columns, and the
# switched units take columns 4, 8, 12, 16 and 20, two fingers each, so that
# they sit symmetrically about the centre. The range switch spans the diode
# row from below, and its two nets climb
# over the VDD line on metal3. NBIAS runs on metal1 from the mirror's drains
# down past the NMOS diode to the bottom starvers' gate row.

load llano_ring
set switched {4 8 12 16 20}
device XDDL     pfet_01v8_lvt 4 0.35 2  top 1.0 $psBottom
device XPDIODE  pfet_01v8_lvt 4 0.35 24 top [expr {[rightEdge XDDL] + 0.5}] $psBottom
device XPMIRROR pfet_01v8_lvt 4 0.35 4  top [expr {[rightEdge XPDIODE] + 0.8}] $psBottom
device XDDR     pfet_01v8_lvt 4 0.35 2  top [expr {[rightEdge XPMIRROR] + 0.8}] $psBottom
device XNDIODE  nfet_01v8     2 0.35 4  top [field XPMIRROR x] $nsBottom
device XPRANGE  pfet_01v8_lvt 4 0.35 24 bottom [field XPDIODE x] $pwBottom

gatebar XPDIODE XPMIRROR
gatebar XNDIODE XNDIODE
gatebar XPRANGE XPRANGE
foreach name {XDDL XDDR} {
    dummygate $name
    toline $name [every 2] $vddLine $vddLine
}
toline XPDIODE  [odds 24]  $vddLine $vddLine
toline XPMIRROR [evens 4]  $vddLine $vddLine
toline XNDIODE  [evens 4]  $vssLine $vssLine

# diode drains: fixed units on the upper strap, switched units below it
set yDiode  [expr {$psBottom + 3.4}]
set ySwitch [expr {$psBottom + 2.7}]
set fixed {}
foreach i [evens 24] {
    if {$i ni $switched} { lappend fixed $i }
}
hbar m2 $yDiode [sd XPDIODE 0] [sd XPDIODE 24]
tovia XPDIODE $fixed $yDiode
strap XPDIODE $switched $ySwitch
vbar m2 [sd XPDIODE 2] $yDiode [field XPDIODE pad]
via1 [sd XPDIODE 2] [field XPDIODE pad] h

# range switch: sources on IRSW, drains on IRING, each to its diode strap
set yLow  [expr {$pwBottom + 1.0}]
set yHigh [expr {$pwBottom + 3.0}]
strap XPRANGE [evens 24] $yLow
strap XPRANGE [odds 24] $yHigh
riser [sd XPDIODE 7]  $yLow  $ySwitch
riser [sd XPDIODE 12] $yHigh $yDiode

set y [expr {$nsBottom + 1.6}]
strap XNDIODE [odds 4] $y
vbar m2 [sd XNDIODE 3] $y [field XNDIODE pad]
via1 [sd XNDIODE 3] [field XNDIODE pad] h

set xNbias [expr {[rightEdge XNDIODE] + 0.5}]
torail XPMIRROR [odds 4] $pStrap
hbar m1 $pStrap [sd XPMIRROR 1] $xNbias 0.15
vbar m1 $xNbias [expr {[field XNS pad] - 0.115}] [expr {$pStrap + 0.15}] 0.15
rect m1 [gate XNDIODE 3] [expr {[field XNDIODE pad] - 0.115}] $xNbias [expr {[field XNDIODE pad] + 0.115}]

#------------------------------------------------------------------------------
# Top cell: rows
#------------------------------------------------------------------------------

set left   [expr {max($xNbias + 0.5, [rightEdge XDDR] + 0.5)}]
set first  [expr {$left + $dummyWidth}]
set last   [expr {$first + 3 * $pitch}]
set ringLeft  0.0
set ringRight [expr {$last + $dummyWidth + 0.5}]

getcell llano_ring_dummy child 0 0 parent [format %.3fum $left] 0
getcell llano_ring_dummy child 0 0 parent [format %.3fum $last] 0
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$first + $k * $pitch}]
    getcell llano_ring_stage child 0 0 parent [format %.3fum $x] 0
    via2 [expr {$x + $pinIn}]  $track([lindex $stageIn $k])
    via2 [expr {$x + $pinOut}] $track([lindex $stageOut $k])
    via2 [expr {$x + $pinTapIn}] $track([lindex $tapNode $k])

    set y [expr {$pwBottom - 0.6}]
    rect m2 [expr {$x + $pinTap - 0.14}] [expr {$y - 0.2}] [expr {$x + $pinTap + 0.14}] [expr {$y + 0.2}]
    tag [lindex $tapPort $k] metal2 [expr {$x + $pinTap}] $y

    # standby gates: EN in the first column, VDD through XKH's source after it
    if {$k == 0} {
        rect m2 [expr {$x + $pinEnable - 0.14}] [expr {$y - 0.2}] [expr {$x + $pinEnable + 0.14}] [expr {$y + 0.2}]
        tag EN metal2 [expr {$x + $pinEnable}] $y
    } else {
        set source [expr {$x + [sd XKH 0]}]
        set pad [field XKH pad]
        rect m1 [expr {$source - 0.115}] [expr {$pad - 0.115}] [expr {$x + $pinEnable}] [expr {$pad + 0.115}]
        rect m1 [expr {$source - 0.115}] [expr {$pad - 0.115}] [expr {$source + 0.115}] [expr {$yP + 0.1}]
    }
}

#------------------------------------------------------------------------------
# Top cell: tracks, bias rows, supplies
#------------------------------------------------------------------------------

set trackStart [expr {$first + min($pinIn, $pinOut) - 0.2}]
set trackEnd   [expr {$first + 2 * $pitch + max($pinIn, $pinOut, $pinTapIn) + 0.2}]
foreach net {N1 N2 N3} {
    hbar m3 $track($net) $trackStart $trackEnd 0.17
    tag $net metal3 [expr {$first + $pitch}] $track($net)
}

# IRING crosses the right dummy's gate row on metal2
set y [field XPS pad]
set jumpLeft  [expr {[rightEdge XPMIRROR] + 0.3}]
set jumpRight [expr {[rightEdge XDDR] + 0.3}]
rect m1 [gate XPMIRROR 3] [expr {$y - 0.115}] $jumpLeft [expr {$y + 0.115}]
hbar m2 $y $jumpLeft $jumpRight
via1 $jumpLeft $y h
via1 $jumpRight $y h
rect m1 $jumpRight [expr {$y - 0.115}] [expr {$last - $pitch + [gate XPS 11]}] [expr {$y + 0.115}]
tag IRING metal1 [gate XPDIODE 0] $y
tag RANGE metal1 [gate XPRANGE 0] [field XPRANGE pad]
set y [field XNS pad]
rect m1 [expr {$xNbias - 0.15}] [expr {$y - 0.115}] [expr {$last - $pitch + [gate XNS 11]}] [expr {$y + 0.115}]
tag NBIAS metal1 $xNbias $y

rect nwell [expr {$ringLeft - 0.385}] [expr {$pwBottom - 1.385}] [expr {$ringRight + 0.385}] [expr {$vddRail + 0.385}]
ring $ringLeft [expr {$pwBottom - 1.0}] $ringRight $vddRail nsd nsc {left right top}
ring $ringLeft $vssRail $ringRight $nRingTop psd psc {left right bottom}

hbar m2 $vddLine $ringLeft $ringRight
hbar m2 $vssLine $ringLeft $ringRight
foreach x [list $ringLeft $ringRight] {
    via1 $x $vddLine
    via1 $x $vssLine
}

tag VDD metal1 [expr {$ringLeft + 5.0}] $vddRail
tag VSS metal1 [expr {$ringLeft + 5.0}] $vssRail

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/llano_ring.gds
quit -noprompt
