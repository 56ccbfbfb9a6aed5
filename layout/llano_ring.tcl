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
# Stage row above the shared VSS rail at y = 0, tap row below it. The node
# and bias tracks run on metal3 between the stage row's NMOS and PMOS bands,
# each node between two VDD shields. Neighbouring nodes swing in opposite
# directions, and a shared edge would skew the phases, because the middle
# node would see two such edges and the outer nodes one.

set pitch      16.2
set first      28.0
set stageNb    0.805
set stageNt    2.805
set stagePb    11.605
set tapNb     -2.805
set tapPt     -5.805
set tapPb     -8.805
set vddTop     16.41
set vddBottom -9.61
set ringLeft   0.0
set ringRight  81.0
set trackEnd   [expr {$first + 3 * $pitch - 0.2}]

array set track {NBIAS 3.705 N1 5.505 N2 7.305 N3 9.105 IRING 10.905}
set shields {4.605 6.405 8.205 10.005}

# stage k drives node k from node k-1; the taps of PA, PB, PC sit under
# stages 1, 2, 3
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

proc tag {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------
# The generator puts the lower-left corner of the device's bounding box at the
# box. That corner lies 0.18 um left of the diffusion in the PMOS well, and
# below it by the gate extension or by the poly contact row.

proc device {name type w l nf pads x y} {
    global dev internalPerUm
    set pmos [string match p* $type]
    set mx [expr {$pmos ? 0.18 : 0.0}]
    if {$pads eq "top"} {
        set my [expr {$pmos ? 0.31 : 0.13}]
    } else {
        set my [expr {$pmos ? 0.5 : 0.44}]
    }
    set x0 [format %.3fum [expr {$x - $mx}]]
    set y0 [format %.3fum [expr {$y - $my}]]
    box $x0 $y0 $x0 $y0

    set p [sky130::sky130_fd_pr__${type}_defaults]
    set p [dict merge $p [dict create w $w l $l nf $nf guard 0 \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}]]]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p

    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) / double($internalPerUm) - 2 * $mx}]
    set gap [expr {$pmos ? 0.205 : 0.16}]
    set pad [expr {$pads eq "top" ? $y + $w + $gap + 0.115 : $y - $gap - 0.115}]
    set dev($name) [dict create x $x y $y w $w nf $nf pad $pad \
        pitch [expr {($width - 0.29) / $nf}] half [expr {max($l - 0.04, 0.29) / 2}]]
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

# metal1 over the poly contacts of one or more devices in a row
proc gatebar {first last} {
    set y [field $first pad]
    rect m1 [expr {[gate $first 0] - [field $first half]}] [expr {$y - 0.115}] \
            [expr {[gate $last [expr {[field $last nf] - 1}]] + [field $last half]}] [expr {$y + 0.115}]
}

# source or drain columns carried on metal1 to a rail
proc torail {name columns y} {
    foreach i $columns {
        set x [sd $name $i]
        set edge [expr {$y > [field $name y] ? [field $name y] + [field $name w] : [field $name y]}]
        rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
    }
}

proc strap {name columns y} {
    hbar m2 $y [sd $name [lindex $columns 0]] [sd $name [lindex $columns end]]
    foreach i $columns { via1 [sd $name $i] $y }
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

# dummy: every column to the rail, and the gates to column 0
proc dummy {name rail} {
    set nf [field $name nf]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} { lappend columns $i }
    torail $name $columns $rail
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
# Pins on metal2 cross the track band: IN and OUT span all node tracks,
# IRING and NBIAS reach their own.

load llano_ring_stage
device XPS  pfet_01v8_lvt 4    0.35 10 bottom 1.2 $stagePb
device XPW  pfet_01v8_lvt 4    0.35 4  bottom [expr {[sd XPS 10] + 0.945}] $stagePb
device XKP  pfet_01v8     0.84 0.5  1  bottom [expr {[sd XPW 4] + 0.945}] $stagePb
device XNS  nfet_01v8     2    0.5  10 top    1.2 $stageNb
set x [expr {[sd XNS 10] + 0.945}]
foreach name {XNWA XNWB XNWC} {
    device $name nfet_01v8_lvt 2 0.15 1 top $x $stageNb
    set x [expr {[sd $name 1] + 0.745}]
}
device XKN  nfet_01v8     0.84 0.5  1  top    [expr {$x + 0.2}] [expr {$stageNt - 0.84}]

torail XPS [evens 10] $vddTop
torail XKP 0 $vddTop
torail XNS [evens 10] 0
torail XKN 0 0

gatebar XPS XPS
gatebar XPW XKP
gatebar XNS XNS
gatebar XNWA XKN

# P and Q straps, then OUT straps
set y [expr {$stagePb + 2.5}]
hbar m2 $y [sd XPS 1] [sd XPW 4]
foreach i [odds 10] { via1 [sd XPS $i] $y }
foreach i [evens 4] { via1 [sd XPW $i] $y }
set y [expr {$stageNb + 0.5}]
hbar m2 $y [sd XNS 1] [sd XNWC 0]
foreach i [odds 10] { via1 [sd XNS $i] $y }
foreach name {XNWA XNWB XNWC} { via1 [sd $name 0] $y }

set outTop [expr {$stagePb + 0.42}]
hbar m2 $outTop [sd XPW 1] [sd XKP 1]
foreach i [odds 4] { via1 [sd XPW $i] $outTop }
via1 [sd XKP 1] $outTop
set outBottom [expr {$stageNt - 0.42}]
hbar m2 $outBottom [sd XNWA 1] [sd XKN 1]
foreach name {XNWA XNWB XNWC XKN} { via1 [sd $name 1] $outBottom }

set pinIring [sd XPS 5]
vbar m2 $pinIring [expr {$track(IRING) - 0.25}] [field XPS pad]
via1 $pinIring [field XPS pad] h
set pinNbias [sd XNS 5]
vbar m2 $pinNbias [field XNS pad] [expr {$track(NBIAS) + 0.25}]
via1 $pinNbias [field XNS pad] h
set pinIn [gate XNWB 0]
vbar m2 $pinIn [field XNWA pad] [field XPW pad]
via1 $pinIn [field XNWA pad] h
via1 $pinIn [field XPW pad] h
set pinOut [sd XKP 1]
vbar m2 $pinOut $outBottom $outTop
rect nwell -0.385 [expr {$stagePb - 1.385}] [expr {$pitch - 0.385}] [expr {$vddTop + 0.385}]

#------------------------------------------------------------------------------
# Tap buffer
#------------------------------------------------------------------------------
# The input climbs on metal2 left of the devices, through the stage row's
# NMOS band, to the node tracks.

load llano_ring_tap
device XTN nfet_01v8 2 0.3 1 bottom 1.2 $tapNb
device XTP pfet_01v8 3 0.3 1 top    1.2 $tapPb
torail XTN 0 0
torail XTP 0 $vddBottom

set x [gate XTN 0]
rect m1 [expr {$x - 0.115}] [field XTP pad] [expr {$x + 0.115}] [field XTN pad]
set pinTap 0.5
set y -4.3
rect m1 [expr {$pinTap - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.115}] [expr {$y + 0.13}]
via1 $pinTap $y h
vbar m2 $pinTap $y [expr {$track(N3) + 0.25}]

set x [sd XTN 1]
set yTn [expr {$tapNb + 1.0}]
set yTp [expr {$tapPb + 1.5}]
vbar m2 $x [expr {$vddBottom - 1.0}] $yTn
via1 $x $yTn
via1 $x $yTp
set pinTapOut $x

#------------------------------------------------------------------------------
# Dummies
#------------------------------------------------------------------------------

load llano_ring_stage_dummy
device XDP pfet_01v8_lvt 4 0.35 2 bottom 0 $stagePb
device XDN nfet_01v8     2 0.5  2 top    0 $stageNb
dummy XDP $vddTop
dummy XDN 0
set stageDummyWidth [expr {[sd XDN 2] + 0.145}]

load llano_ring_tap_dummy
device XDTN nfet_01v8 2 0.3 1 bottom 0 $tapNb
device XDTP pfet_01v8 3 0.3 1 top    0 $tapPb
dummy XDTN 0
dummy XDTP $vddBottom
set tapDummyWidth [expr {[sd XDTN 1] + 0.145}]

#------------------------------------------------------------------------------
# Top cell: bias mirrors
#------------------------------------------------------------------------------

load llano_ring
device XPDIODE  pfet_01v8_lvt 4 0.35 29 bottom 1.0 $stagePb
device XPMIRROR pfet_01v8_lvt 4 0.35 4  bottom [expr {[sd XPDIODE 29] + 0.945}] $stagePb
device XNDIODE  nfet_01v8     2 0.5  4  top    [field XPMIRROR x] $stageNb

torail XPDIODE [evens 29] $vddTop
torail XPMIRROR [evens 4] $vddTop
torail XNDIODE [evens 4] 0
gatebar XPDIODE XPDIODE
gatebar XPMIRROR XPMIRROR
gatebar XNDIODE XNDIODE

set y [expr {$stagePb + 2.5}]
strap XPDIODE [odds 29] $y
set x [sd XPDIODE 1]
vbar m2 $x [expr {$track(IRING) - 0.25}] $y
via1 $x [field XPDIODE pad] h
via2 $x $track(IRING)

set y [expr {$stagePb + 1.0}]
strap XPMIRROR [odds 4] $y
set x [sd XPMIRROR 1]
vbar m2 $x [expr {$track(NBIAS) - 0.25}] $y
via2 $x $track(NBIAS)
set x [sd XPMIRROR 2]
vbar m2 $x [expr {$track(IRING) - 0.25}] [field XPMIRROR pad]
via1 $x [field XPMIRROR pad] h
via2 $x $track(IRING)

set y [expr {$stageNb + 1.0}]
strap XNDIODE [odds 4] $y
set x [sd XNDIODE 3]
vbar m2 $x $y [expr {$track(NBIAS) + 0.25}]
via1 $x [field XNDIODE pad] h
via2 $x $track(NBIAS)

#------------------------------------------------------------------------------
# Top cell: rows
#------------------------------------------------------------------------------

set left  [expr {$first - $pitch + [sd XKN 1] + 0.145 - $stageDummyWidth}]
set right [expr {$first + 3 * $pitch + 1.2}]
foreach cell {llano_ring_stage_dummy llano_ring_tap_dummy} {
    getcell $cell child 0 0 parent [format %.3fum $left] 0
    getcell $cell child 0 0 parent [format %.3fum $right] 0
}

for {set k 0} {$k < 3} {incr k} {
    set x [expr {$first + $k * $pitch}]
    getcell llano_ring_stage child 0 0 parent [format %.3fum $x] 0
    getcell llano_ring_tap   child 0 0 parent [format %.3fum $x] 0
    via2 [expr {$x + $pinIring}] $track(IRING)
    via2 [expr {$x + $pinNbias}] $track(NBIAS)
    via2 [expr {$x + $pinIn}]    $track([lindex $stageIn $k])
    via2 [expr {$x + $pinOut}]   $track([lindex $stageOut $k])
    via2 [expr {$x + $pinTap}]   $track([lindex $tapNode $k])

    set port [lindex $tapPort $k]
    set x [expr {$x + $pinTapOut}]
    set y [expr {$vddBottom - 0.8}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    tag $port metal2 $x $y
}

#------------------------------------------------------------------------------
# Top cell: tracks, rings, supply straps
#------------------------------------------------------------------------------

foreach net {N1 N2 N3} {
    hbar m3 $track($net) [expr {$first - 0.2}] $trackEnd 0.17
    tag $net metal3 [expr {$first + 0.5 * $pitch}] $track($net)
}
foreach net {IRING NBIAS} {
    hbar m3 $track($net) [sd XPDIODE 0] $trackEnd 0.17
    tag $net metal3 [sd XPDIODE 0] $track($net)
}

rect nwell [expr {$ringLeft - 0.385}] [expr {$stagePb - 1.385}] [expr {$ringRight + 0.385}] [expr {$vddTop + 0.385}]
rect nwell [expr {$ringLeft - 0.385}] [expr {$vddBottom - 0.385}] [expr {$ringRight + 0.385}] [expr {$tapPt + 1.385}]
ring $ringLeft [expr {$stagePb - 1.0}] $ringRight $vddTop nsd nsc {left right top}
ring $ringLeft 0 $ringRight [expr {$stageNt + 1.0}] psd psc {left right bottom}
ring $ringLeft [expr {$tapNb - 1.0}] $ringRight 0 psd psc {left right top}
ring $ringLeft $vddBottom $ringRight [expr {$tapPt + 1.0}] nsd nsc {left right bottom}

foreach x [list $ringLeft $ringRight] {
    vbar m2 $x $vddBottom $vddTop
    via1 $x [expr {$vddTop - 1.0}]
    via1 $x [expr {$vddBottom + 1.0}]
}
foreach y $shields {
    hbar m3 $y $ringLeft $ringRight 0.17
    via2 $ringLeft $y
    via2 $ringRight $y
}

tag VDD metal1 [expr {$ringLeft + 5.0}] [expr {$vddTop + 0.14}]
tag VSS metal1 [expr {$ringLeft + 5.0}] 0.14

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/llano_ring.gds
quit -noprompt
