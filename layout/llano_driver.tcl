#------------------------------------------------------------------------------
# llano_driver.tcl  layout of the cascode output driver
#------------------------------------------------------------------------------

drc off
units microns
load llano_driver -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Generators draw about the origin; centre each one on (x, y).
proc place {device name params x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

set cascode [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set cascode w     6
dict set cascode l     0.15
dict set cascode nf    8
dict set cascode viagb 100
place sky130_fd_pr__nfet_01v8 xcas $cascode 0 0

set load [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
dict set load l     4.0
dict set load nx    2
dict set load viagr 100
set ry 9.85
place sky130_fd_pr__res_high_po_5p73 xrd $load 0 $ry

#------------------------------------------------------------------------------
# Cascode gate to VDD
#------------------------------------------------------------------------------

# The generator contacts alternate gates at the top and the bottom, so bars
# on both ends join them to a strap down the left side.
rect metal1 -2.55  3.16  1.845  3.39
rect metal1 -2.55 -3.39  1.845 -3.16
rect metal1 -2.55 -3.39 -2.25   3.39
rect metal1 -7.6  -0.2  -2.25   0.2
rect metal1 -7.6  -0.2  -7.0    [expr {$ry + 4.02}]

#------------------------------------------------------------------------------
# VDD across the top of RD
#------------------------------------------------------------------------------

rect metal1 -7.6  [expr {$ry + 1.975}] 5.95 [expr {$ry + 4.02}]

#------------------------------------------------------------------------------
# OUT from the drains to the foot of RD
#------------------------------------------------------------------------------

rect metal1 -5.95 [expr {$ry - 4.02}] 5.95 [expr {$ry - 1.975}]
rect metal2 -5.95 [expr {$ry - 4.02}] 5.95 [expr {$ry - 1.975}]
rect via1   -5.8  [expr {$ry - 3.87}] -0.41 [expr {$ry - 2.125}]
rect via1    0.41 [expr {$ry - 3.87}]  5.8  [expr {$ry - 2.125}]
rect metal2 -2.2   0.15  2.2  [expr {$ry - 3.0}]
# Widen the 0.23 um drain and source strips 30 nm past each via column;
# otherwise the strip ends fail via.5a.
foreach x {-1.44 -0.48 0.48 1.44} {
    rect metal1 [expr {$x - 0.13}] 0.27 [expr {$x + 0.13}] 2.88
    rect via1   [expr {$x - 0.13}] 0.3  [expr {$x + 0.13}] 2.85
}

#------------------------------------------------------------------------------
# TRIPI from the sources
#------------------------------------------------------------------------------

rect metal2 -2.2 -2.95  2.2 -0.15
foreach x {-1.92 -0.96 0 0.96 1.92} {
    rect metal1 [expr {$x - 0.13}] -2.88 [expr {$x + 0.13}] -0.27
    rect via1   [expr {$x - 0.13}] -2.85 [expr {$x + 0.13}] -0.3
}

#------------------------------------------------------------------------------
# VSS joining both guard rings
#------------------------------------------------------------------------------

rect metal1 -2.575 -4.6 7.2 -3.7
rect metal1  6.45  -4.6 7.2 [expr {$ry + 4.73}]

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

tag VDD   metal1 -5.0 [expr {$ry + 2.5}] -1.0 [expr {$ry + 3.5}] 1
tag VSS   metal1  6.6  0.0  7.1  1.0 2
tag TRIPI metal2 -1.0 -2.0  1.0 -1.0 3
tag OUT   metal1 -0.2 [expr {$ry - 3.5}]  0.2 [expr {$ry - 2.5}] 4

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/llano_driver.gds
quit -noprompt
