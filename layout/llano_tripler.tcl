#------------------------------------------------------------------------------
# llano_tripler.tcl  layout of the three-phase frequency tripler
#------------------------------------------------------------------------------

units microns
snap internal

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

proc grid {v} {
    return [format %.3fum [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc cut {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y {w 0.26} {h 0.32}} {cut via1 $x $y $w $h}
proc via2 {x y {w 0.5} {h 0.5}} {cut via2 $x $y $w $h}
proc via3 {x y} {cut via3 $x $y 0.5 0.5}

proc stack12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc tag {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

#------------------------------------------------------------------------------
# Transistors from the kit's generator
#------------------------------------------------------------------------------
# The generator's w is one finger's width, so the schematic's total width is
# w times nf. Gate contacts alternate top and bottom at l = 0.15, so on more
# than one finger both rows are strapped in metal1 to a gate line over the
# left guard bar.

proc mos {name type w nf left y anchor} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w  $w
    dict set p nf $nf
    if {$type eq "nfet"} {dict set p viagb 100} else {dict set p viagt 100}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    lassign [box values] x0 y0 x1 y1
    set hw [expr {($x1 - $x0) / 2.0}]
    set hh [expr {($y1 - $y0) / 2.0}]
    set cx [expr {$left + $hw}]
    set cy [expr {$anchor eq "top" ? $y - $hh : $y + $hh}]
    select cell $name
    move to [grid [expr {$cx - $hw}]] [grid [expr {$cy - $hh}]]
    select clear
    return [dict create type $type w $w nf $nf cx $cx cy $cy hw $hw hh $hh]
}

proc strip_x {dev i} {
    dict with dev {
        if {$nf == 1} {return [expr {$cx + ($i == 0 ? -0.22 : 0.22)}]}
        return [expr {$cx + ($i - $nf / 2.0) * 0.48}]
    }
}

proc finger_x {dev k} {
    dict with dev {
        if {$nf == 1} {return $cx}
        return [expr {$cx + ($k - ($nf - 1) / 2.0) * 0.48}]
    }
}

proc gate_x {dev} {
    dict with dev {
        if {$nf == 1} {return $cx}
        return [expr {$cx - $hw + 0.30}]
    }
}

proc out_x {dev} {
    dict with dev {return [expr {$cx + $hw + 0.22}]}
}

# gate strap rows and gate line
proc gate {dev} {
    set gx [gate_x $dev]
    dict with dev {
        set near [expr {$type eq "nfet" ? 0.16 : 0.205}]
        set far  [expr {$near + 0.23}]
        set top  [expr {$cy + $w / 2.0}]
        set bot  [expr {$cy - $w / 2.0}]
        set ktop [expr {$nf - 1 - ($nf % 2)}]
        set kbot [expr {$nf - 1 - (($nf - 1) % 2)}]
    }

    # A single finger is reached at the pad that faces the gap. The outer pad
    # is left alone and grown outwards to the metal1 minimum area.
    if {[dict get $dev nf] == 1} {
        if {[dict get $dev type] eq "nfet"} {
            rect metal1 [expr {$gx - 0.145}] [expr {$bot - $near}] [expr {$gx + 0.145}] [expr {$bot - $far - 0.07}]
        } else {
            rect metal1 [expr {$gx - 0.145}] [expr {$top + $near}] [expr {$gx + 0.145}] [expr {$top + $far + 0.07}]
        }
        return [list [expr {$bot - $near}] [expr {$top + $near}]]
    }

    rect metal1 [expr {$gx - 0.15}] [expr {$top + $near}] [expr {[finger_x $dev $ktop] + 0.145}] [expr {$top + $far}]
    rect metal1 [expr {$gx - 0.15}] [expr {$bot - $near}] [expr {[finger_x $dev $kbot] + 0.145}] [expr {$bot - $far}]
    rect metal1 [expr {$gx - 0.15}] [expr {$bot - $far}] [expr {$gx + 0.15}] [expr {$top + $far}]
    return [list [expr {$bot - $far}] [expr {$top + $far}]]
}

# vias on every strip of one parity at one end, joined by a metal2 bar
proc bar {dev parity side h {xfrom ""} {xto ""}} {
    dict with dev {
        set y1 [expr {$cy + ($side eq "top" ? 1 : -1) * $w / 2.0}]
        set y0 [expr {$y1 + ($side eq "top" ? -$h : $h)}]
    }
    set xs {}
    for {set i $parity} {$i <= [dict get $dev nf]} {incr i 2} {
        set x [strip_x $dev $i]
        via1 $x [expr {($y0 + $y1) / 2.0}] 0.26 $h
        lappend xs $x
    }
    set left  [expr {[lindex $xs 0] - 0.13}]
    set right [expr {[lindex $xs end] + 0.13}]
    if {$xfrom ne ""} {set left  [expr {min($left, $xfrom)}]}
    if {$xto   ne ""} {set right [expr {max($right, $xto)}]}
    rect metal2 $left $y0 $right $y1
    return [list $xs $y0 $y1]
}

# metal2 stubs from a bar's vias to a rail, with a via onto the rail
proc stubs {barinfo yend {width 0.26} {via {via1 0.26 0.32}}} {
    lassign $barinfo xs y0 y1
    lassign $via name vw vh
    foreach x $xs {
        rect metal2 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $yend
        $name $x $yend $vw $vh
    }
}

# guard bar strapped to a rail in metal1
proc strap {dev yrail} {
    dict with dev {
        set edge [expr {$yrail < $cy ? $cy - $hh + 0.38 : $cy + $hh - 0.38}]
        rect metal1 [expr {$cx - $hw + 0.35}] $yrail [expr {$cx + $hw - 0.35}] $edge
    }
}

#------------------------------------------------------------------------------
# Predriver chain cell
#------------------------------------------------------------------------------
# Each column is one inverter, nfet below the gap at y = 0 and pfet above it.
# The replica inverter sits in every chain. The top cell feeds it from the
# second stage on the working chains and ties it low on the dummies.

set gap     1.0
set railw   1.0
set columns {
    stage1  1   2   1
    stage2  3   6   1
    stage3  4.5 9   2
    replica 1   2   1
}

load llano_tripler_chain
set left 2.0
set nmos {}
set pmos {}
foreach {stage wn wp nf} $columns {
    set n [mos n_$stage nfet $wn $nf $left [expr {-$gap}] top]
    set p [mos p_$stage pfet $wp $nf $left $gap bottom]
    dict set nmos $stage $n
    dict set pmos $stage $p
    set left [expr {$left + 2 * [dict get $n hw] + 1.0}]
}
set width [expr {$left + 0.5}]

set vss_top 1e9
set vdd_bot -1e9
dict for {stage n} $nmos {
    set vss_top [expr {min($vss_top, [dict get $n cy] - [dict get $n hh])}]
    set p [dict get $pmos $stage]
    set vdd_bot [expr {max($vdd_bot, [dict get $p cy] + [dict get $p hh])}]
}
set vss_mid [expr {$vss_top - $railw / 2.0}]
set vdd_mid [expr {$vdd_bot + $railw / 2.0}]

# rails and well
rect metal1 0 [expr {$vss_top - $railw}] $width $vss_top
rect metal1 0 $vdd_bot $width [expr {$vdd_bot + $railw}]
rect nwell  0 $gap $width $vdd_bot

# inverters
set prev ""
dict for {stage n} $nmos {
    set p  [dict get $pmos $stage]
    set gx [gate_x $n]
    set xo [out_x $n]
    set ntop [lindex [gate $n] 1]
    set plow [lindex [gate $p] 0]
    rect metal1 [expr {$gx - 0.15}] $ntop [expr {$gx + 0.15}] $plow
    stubs [bar $n 0 bottom 0.32] $vss_mid
    stubs [bar $p 0 top 0.32] $vdd_mid
    set nd [bar $n 1 top    0.32 "" [expr {$xo + 0.15}]]
    set pd [bar $p 1 bottom 0.32 "" [expr {$xo + 0.15}]]
    rect metal2 [expr {$xo - 0.15}] [lindex $nd 1] [expr {$xo + 0.15}] [lindex $pd 1]
    strap $n [expr {$vss_top - $railw}]
    strap $p [expr {$vdd_bot + $railw}]
    if {$prev ne "" && $stage ne "replica"} {
        rect metal2 [out_x $prev] -0.15 $gx 0.15
        via1 $gx 0
    }
    set prev $n
    dict set chain gx_$stage $gx
    dict set chain xo_$stage $xo
}

# pads for the top cell
set chain_in   [dict get $chain gx_stage1]
set chain_tie  [expr {$chain_in - 1.0}]
set chain_rep  [dict get $chain gx_replica]
set chain_s2   [dict get $chain xo_stage2]
set chain_s3   [dict get $chain xo_stage3]
set chain_ro   [dict get $chain xo_replica]
set chain_y3   1.0
stack12 $chain_in 0
stack12 $chain_rep 0
stack12 $chain_tie $vss_mid
stack12 $chain_rep $vss_mid
via2 $chain_s2 0
via2 $chain_s3 $chain_y3
via2 $chain_ro 0
select top cell
lassign [box values] chain_x0 chain_y0

#------------------------------------------------------------------------------
# Top cell: chain row
#------------------------------------------------------------------------------
# The dummies at the row's ends are whole chains with their inputs tied low,
# so the three working chains see the same neighbours.

load llano_tripler
set order {dummy_left A B C dummy_right}
set pitch $width
set vss_bot [expr {$vss_top - $railw}]
set edge    [expr {$vss_bot - 1.0}]
set row_end [expr {[llength $order] * $pitch}]

set i 0
foreach name $order {
    set x0 [expr {$i * $pitch}]
    box [grid [expr {$x0 + $chain_x0}]] [grid $chain_y0] [grid [expr {$x0 + $chain_x0}]] [grid $chain_y0]
    getcell llano_tripler_chain
    identify chain_$name
    dict set base $name $x0
    incr i
}

rect metal1 -2.0 $vss_bot [expr {$row_end + 2.0}] $vss_top
rect metal1 -2.0 $vdd_bot [expr {$row_end + 2.0}] [expr {$vdd_bot + $railw}]
tag VSS metal1 -2.0 $vss_bot 0 $vss_top
tag VDD metal1 -2.0 $vdd_bot 0 [expr {$vdd_bot + $railw}]

# inputs
foreach {name port} {A PA B PB C PC} {
    set x [expr {[dict get $base $name] + $chain_in}]
    rect metal3 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] 0
    tag $port metal3 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] [expr {$edge + 0.4}]
}

# second stage to replica, the same run on every chain
foreach name {A B C} {
    set x0 [expr {[dict get $base $name] + $chain_s2}]
    set x1 [expr {[dict get $base $name] + $chain_rep}]
    rect metal3 $x0 -0.2 $x1 0.2
}

# PD from chain A's replica output, below the inputs to the left edge
set pd_y [expr {$edge - 0.8}]
set x [expr {[dict get $base A] + $chain_ro}]
rect metal3 [expr {$x - 0.2}] [expr {$pd_y - 0.2}] [expr {$x + 0.2}] 0
rect metal3 -2.0 [expr {$pd_y - 0.2}] $x [expr {$pd_y + 0.2}]
tag PD metal3 -2.0 [expr {$pd_y - 0.2}] -1.0 [expr {$pd_y + 0.2}]

# dummy inputs tied to VSS
foreach name {dummy_left dummy_right} {
    set x  [expr {[dict get $base $name] + $chain_rep}]
    rect metal3 [expr {$x - 0.2}] $vss_mid [expr {$x + 0.2}] 0
    set x  [expr {[dict get $base $name] + $chain_in}]
    set xt [expr {[dict get $base $name] + $chain_tie}]
    rect metal3 [expr {$x - 0.2}] [expr {$vss_mid - 0.2}] [expr {$x + 0.2}] 0
    rect metal3 $xt [expr {$vss_mid - 0.2}] $x [expr {$vss_mid + 0.2}]
}

#------------------------------------------------------------------------------
# Top cell: majority stacks
#------------------------------------------------------------------------------
# Each pair is an upper device on TRIPI and a lower one on VSS. The phase
# tracks run in metal3 over all six devices, and every track spans the same
# width, so each phase carries the same wire whatever its riser position.

set vss2_bot [expr {$vdd_bot + $railw + 1.0}]
set vss2_top [expr {$vss2_bot + $railw}]
set vss2_mid [expr {$vss2_bot + $railw / 2.0}]
set pairs    {A B  B C  C A}

set x [expr {[dict get $base A] + 1.0}]
set stacks {}
set i 0
foreach {upper lower} $pairs {
    foreach phase [list $upper $lower] {
        set d [mos stack_$i nfet 6 4 $x $vss2_top bottom]
        dict set d phase $phase
        lappend stacks $d
        set x [expr {$x + 2 * [dict get $d hw] + 1.2}]
        incr i
    }
}
set stack_left  [expr {[dict get [lindex $stacks 0] cx] - [dict get [lindex $stacks 0] hw]}]
set stack_right [expr {$x - 1.2}]
set stack_cy    [dict get [lindex $stacks 0] cy]
set stack_top   [expr {$stack_cy + [dict get [lindex $stacks 0] hh]}]

rect metal1 $stack_left $vss2_bot $stack_right $vss2_top
set tripi_bot [expr {$stack_top + 0.5}]
set tripi_top [expr {$tripi_bot + 2.0}]
set tripi_mid [expr {($tripi_bot + $tripi_top) / 2.0}]
rect metal3 $stack_left $tripi_bot $stack_right $tripi_top
tag TRIPI metal3 $stack_left $tripi_bot [expr {$stack_left + 2.0}] $tripi_top

# stack devices
# The stack current peaks at about 6 mA, so its path has two cuts a strip,
# wide stubs and a wide middle link.
foreach {up low} $stacks {
    foreach d [list $up $low] {
        gate $d
        strap $d $vss2_bot
    }
    set xm [out_x $up]
    stubs [bar $up 1 top 0.64] $tripi_mid 0.6 {via2 0.6 1.0}
    set us [bar $up 0 bottom 0.64 "" [expr {$xm + 0.25}]]
    set ld [bar $low 1 top 0.64 [expr {$xm - 0.25}] ""]
    rect metal2 [expr {$xm - 0.25}] [lindex $us 1] [expr {$xm + 0.25}] [lindex $ld 1]
    stubs [bar $low 0 bottom 0.64] $vss2_mid 0.4 {via1 0.4 0.64}
}

# phase risers and tracks between VSS shields
set track_y [dict create A [expr {$stack_cy - 1.6}] B $stack_cy C [expr {$stack_cy + 1.6}]]
set riser_x {}
foreach name {A B C} {
    lappend riser_x [expr {[dict get $base $name] + $chain_s3}]
}
set track_left  [expr {min($stack_left,  [tcl::mathfunc::min {*}$riser_x]) - 0.5}]
set track_right [expr {max($stack_right, [tcl::mathfunc::max {*}$riser_x]) + 0.5}]
foreach name {A B C} xr $riser_x {
    set y [dict get $track_y $name]
    rect metal3 $track_left [expr {$y - 0.2}] $track_right [expr {$y + 0.2}]
    via3 $xr $chain_y3
    via3 $xr $y
    rect metal4 [expr {$xr - 0.2}] $chain_y3 [expr {$xr + 0.2}] $y
}
foreach d $stacks {
    stack12 [gate_x $d] [dict get $track_y [dict get $d phase]]
}
set shield_x [expr {$track_left - 1.0}]
foreach k {-3 -1 1 3} {
    set y [expr {$stack_cy + 0.8 * $k}]
    rect metal3 $shield_x [expr {$y - 0.2}] [expr {$track_right + 1.0}] [expr {$y + 0.2}]
}
rect metal3 [expr {$shield_x - 0.4}] $vss2_mid $shield_x [expr {$stack_cy + 2.6}]
stack12 [expr {$shield_x - 0.2}] $vss2_mid

# VSS between the rows
foreach xs [list -1.5 [expr {$row_end + 1.5}]] {
    rect metal1 [expr {min($xs, $stack_left) - 0.5}] $vss2_bot [expr {max($xs, $stack_right) + 0.5}] $vss2_top
    rect metal2 [expr {$xs - 0.2}] $vss_mid [expr {$xs + 0.2}] $vss2_mid
    via1 $xs $vss_mid
    via1 $xs $vss2_mid
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/llano_tripler.gds
quit -noprompt
