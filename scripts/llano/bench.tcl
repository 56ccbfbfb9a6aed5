#------------------------------------------------------------------------------
# bench.tcl  decks and runs shared by the command testbenches
#------------------------------------------------------------------------------

package require Tcl 8.6
package require llano::measure
package require llano::search
package require llano::spice
package provide llano::bench 1.0

namespace eval ::llano::bench {
    namespace export setup modulator_deck block_deck code_params trim_params mode_params write_file \
        figure open_session ring_frequency carrier_at calibrate level_figures static_carrier static_level \
        shift_params ring_current block_gamma
    variable settings {}
    variable carriers {}

    # static levels and run lengths
    variable levels     {0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60}
    variable trialStop  7e-9
    variable trialFrom  2.5e-9
    variable levelStop  20e-9
    variable levelFrom  10e-9

    # Ring node that a 2 mA, 60 ps current pulse pulls low at the start of
    # every run. An .ic there left the first operating point unfinished for
    # over 20 minutes at ss, 1.7 V, -20 C with low passives, under the
    # run's ngspice settings.
    variable kickNode   xmod.xring.n1

    # drawn blocks, simulated only as extracted layout
    variable drawn      {llano_ring llano_tripler llano_driver}
}

proc ::llano::bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Prints one figure in the form that signoff reads.
proc ::llano::bench::figure {name value {format %.4g}} {
    puts [format "%s = $format" $name $value]
}

# Fails unless every drawn block in the netlist is its extraction, which is
# told from the schematic by its parasitic capacitors: the drawn blocks'
# schematics carry none.
proc ::llano::bench::RequireExtracted {netlist} {
    variable drawn
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    foreach cell $drawn {
        if {![regexp "(?s)\\.subckt $cell .*?\\.ends" $text body]} {
            error "$cell is missing from $netlist"
        }
        if {![regexp -line {^[Cc]\S*\s} $body]} {
            error "$cell in $netlist is its schematic, not its extracted layout"
        }
    }
}

# Corner settings, run folder and the kit's register cell for the PRE load.
proc ::llano::bench::setup {} {
    variable settings
    set settings [::llano::spice::environment]
    dict set settings root [pwd]
    RequireExtracted [dict get $settings netlist]

    # the dfxtp_1 netlist is copied into the run folder, never into the project
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library r]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\.subckt sky130_fd_sc_hd__dfxtp_1 .*?\.ends} $text cell]} {
        error "sky130_fd_sc_hd__dfxtp_1 is missing from $library"
    }
    dict set settings register [write_file [file join [dict get $settings dir] dfxtp_1.spice] "$cell\n"]
    return $settings
}

# One control source set in place. The source is altered so that no reset
# is needed, because a reset re-expands the whole deck and costs about a
# third of a short run; the parameter follows it for any later reset.
proc ::llano::bench::Setting {source parameter value volts} {
    return "alterparam $parameter=$value\nalter $source dc=[format %g $volts]"
}

# Code bits c8 .. c0 on their sources.
proc ::llano::bench::code_params {code} {
    variable settings
    set lines {}
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set value [expr {($code >> $bit) & 1}]
        lappend lines [Setting vc$bit c$bit $value [expr {$value * [dict get $settings vdd]}]]
    }
    return [join $lines \n]
}

# Trim bits t5 .. t0 on their sources.
proc ::llano::bench::trim_params {trim} {
    variable settings
    set lines {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set value [expr {($trim >> $bit) & 1}]
        lappend lines [Setting vt$bit t$bit $value [expr {$value * [dict get $settings vdd]}]]
    }
    return [join $lines \n]
}

# RANGE and the reference gate (ref, up for CALUP, down for CALDN) on their
# sources.
proc ::llano::bench::mode_params {range {reference ref}} {
    variable settings
    if {$range ni {0 1}} {
        error "range '$range' is not 0 or 1"
    }
    switch -- $reference {
        ref     { lassign {0 0} up down }
        up      { lassign {1 0} up down }
        down    { lassign {0 1} up down }
        default { error "reference '$reference' is not ref, up or down" }
    }
    set vdd [dict get $settings vdd]
    return [join [list [Setting vrg rg $range [expr {$range * $vdd}]] \
        [Setting vcu cu $up [expr {$up * $vdd}]] [Setting vcd cd $down [expr {$down * $vdd}]]] \n]
}

# VSUB held offset from VREF.
proc ::llano::bench::shift_params {offset} {
    return [Setting vsub shift [format %g $offset] [expr {0.4 + $offset}]]
}

# Common bench around the modulator: sources through 1 kohm, pad and
# AC-coupled 50 ohm on OUT, one register clock pin on PRE. VSUB sits at
# VREF + shift.
proc ::llano::bench::Stimulus {} {
    set lines {}
    lappend lines ".param shift=0"
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        lappend lines ".param c$bit=0"
    }
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines ".param t$bit=0"
    }
    lappend lines ".param rg=0 cu=0 cd=0"
    lappend lines \
        "Vdd    vdd    0      {vdd}" \
        "Vref   vrefs  0      0.40" \
        "Rref   vrefs  vref   1k" \
        "Vsub   vsubs  0      DC {0.4+shift}" \
        "Rsub   vsubs  vsub   1k"
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        lappend lines \
            "Vc$bit    cs$bit    0      {c$bit*vdd}" \
            "Rc$bit    cs$bit    code$bit  1k"
    }
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines \
            "Vt$bit    ts$bit    0      {t$bit*vdd}" \
            "Rt$bit    ts$bit    trim$bit  1k"
    }
    lappend lines \
        "Vrg    rgs    0      {rg*vdd}" \
        "Rrg    rgs    range  1k" \
        "Vcu    cus    0      {cu*vdd}" \
        "Rcu    cus    calup  1k" \
        "Vcd    cds    0      {cd*vdd}" \
        "Rcd    cds    caldn  1k"
    lappend lines \
        "Cpad   out    0      150f" \
        "Cac    out    load   10p" \
        "Rload  load   0      50" \
        "Xreg   pre    0      0      0      vdd    vdd    q      sky130_fd_sc_hd__dfxtp_1"
    return [join $lines \n]
}

proc ::llano::bench::Header {title} {
    variable settings
    return [join [list \
        "* $title" \
        ".include [dict get $settings header]" \
        ".include [dict get $settings netlist]" \
        ".include [dict get $settings register]" \
        ".option num_threads=1" \
    ] \n]
}

# Whole modulator deck for one ngspice session.
proc ::llano::bench::modulator_deck {path title} {
    variable settings
    variable kickNode
    set root [dict get $settings root]
    set text [join [list \
        [Header $title] \
        ".include [file join $root cells llano_modulator.spice]" \
        [Stimulus] \
        "Xmod   vdd 0 vref vsub vdd code8 code7 code6 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0 range calup caldn out pre llano_modulator" \
        "Ikick  0 $kickNode pulse(0 2m 0 10p 10p 50p 1)" \
        ".end" \
    ] \n]
    return [write_file $path "$text\n"]
}

# Wire loads between the blocks, taken from the top cell, with its nets
# named as the block deck names them.
proc ::llano::bench::TopWireLoads {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(Cw_\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name node other value]} {
            set nodes {}
            foreach net [list $node $other] {
                lappend nodes [expr {$net eq "VSS" ? 0 : [string tolower $net]}]
            }
            lappend lines "$name [join $nodes { }] $value"
        }
    }
    if {[llength $lines] == 0} {
        error "$path holds no wire loads between its blocks"
    }
    return [join $lines \n]
}

# Blocks of the modulator with ammeters on UNIT and IRING, and a current
# injection into UNIT for the pole. The top cell's wire loads are copied in,
# so the ring runs as it does in the whole modulator.
proc ::llano::bench::block_deck {path title} {
    variable settings
    variable kickNode
    set kick [string map {xmod. {}} $kickNode]
    set text [join [list \
        [Header $title] \
        [Stimulus] \
        [TopWireLoads [file join [dict get $settings root] cells llano_modulator.spice]] \
        "Xbias  vdd 0 vref unitb pbias vlo vhi llano_bias" \
        "Vmb    unitb  unit   0" \
        "Xvtoi  vdd 0 vsub vref vlo vhi calup caldn pbias trim5 trim4 trim3 trim2 trim1 trim0 unitv llano_vtoi" \
        "Vmv    unitv  unit   0" \
        "Iinj   0      unit   DC 0 AC 1" \
        "Xdac   vdd 0 unit code8 code7 code6 code5 code4 code3 code2 code1 code0 iringd llano_dac" \
        "Vmr    iringr iringd 0" \
        "Xring  vdd 0 vdd range iringr pa pb pc llano_ring" \
        "Xtrip  vdd 0 pa pb pc pd tripi llano_tripler" \
        "Xdrv   vdd 0 tripi out llano_driver" \
        "Xpre   vdd 0 pd pre llano_prescaler" \
        "Ikick  0 $kick pulse(0 2m 0 10p 10p 50p 1)" \
        ".end" \
    ] \n]
    return [write_file $path "$text\n"]
}

# Session options that every run needs.
proc ::llano::bench::open_session {deck log} {
    set session [::llano::spice::open $deck $log]
    ::llano::spice::command session "set wr_singlescale\nset wr_vecnames\noption numdgt=12"
    return $session
}

# Ring frequency of a short run from its operating point, in Hz.
proc ::llano::bench::ring_frequency {sessionName node name} {
    upvar 1 $sessionName session
    variable settings
    variable trialStop
    variable trialFrom
    set file [file join [dict get $settings dir] $name.txt]
    set level [expr {[dict get $settings vdd] / 2.0}]

    # A ring under about 450 MHz, at the lowest codes of the slow corners,
    # runs again three times as long.
    foreach stop [list $trialStop [expr {3 * $trialStop}]] {
        ::llano::spice::command session [join [list \
            "tran 2p [format %g $stop] 0 5p" \
            "wrdata $file v($node)" \
        ] \n]
        set waves [::llano::measure::read_columns $file]
        if {![catch {::llano::measure::frequency [dict get $waves time] [dict get $waves v($node)] $level $trialFrom} hz]} {
            return $hz
        }
        if {![string match "*three rising crossings*" $hz]} {
            error $hz
        }
    }
    error $hz
}

# Carrier in Hz at a code, range, trim and reference-gate setting, from a
# short run of the whole modulator. Settings already run are not run again.
proc ::llano::bench::carrier_at {sessionName code {range 0} {trim 32} {reference ref}} {
    upvar #0 $sessionName session
    variable carriers
    set key [list $code $range $trim $reference]
    if {![dict exists $carriers $key]} {
        ::llano::spice::command session [join [list \
            [code_params $code] [trim_params $trim] [mode_params $range $reference]] \n]
        set ring [ring_frequency session xmod.pa trial_[join $key _]]
        dict set carriers $key [expr {3.0 * $ring}]
    }
    return [dict get $carriers $key]
}

# Ring current at a code in the block deck, through its meter Vmr.
proc ::llano::bench::ring_current {sessionName code {range 0}} {
    upvar #0 $sessionName session
    ::llano::spice::command session "[code_params $code]\n[mode_params $range]\nop"
    return [::llano::spice::value session "i(Vmr)"]
}

# Tuning exponent gamma = d ln F / d ln I of the ring in the block deck, from
# codes 8 either side of a code.
proc ::llano::bench::block_gamma {sessionName code {range 0}} {
    upvar #0 $sessionName session
    set lowCurrent [ring_current $sessionName [expr {max($code - 8, 0)}] $range]
    set lowRing [ring_frequency session pa gamma_low]
    set highCurrent [ring_current $sessionName [expr {min($code + 8, 511)}] $range]
    set highRing [ring_frequency session pa gamma_high]
    return [expr {log($highRing / $lowRing) / log($highCurrent / $lowCurrent)}]
}

# Carrier in Hz with VSUB held offset from VREF, at a code, range, trim and
# reference-gate setting, from a short run of the whole modulator. The
# session is left at zero offset with the reference gate on VREF.
proc ::llano::bench::static_carrier {sessionName code range trim offset {reference ref}} {
    upvar #0 $sessionName session
    ::llano::spice::command session [join [list \
        [code_params $code] [trim_params $trim] [mode_params $range $reference] [shift_params $offset]] \n]
    set ring [ring_frequency session xmod.pa static]
    ::llano::spice::command session "[shift_params 0]\n[mode_params $range]"
    return [expr {3.0 * $ring}]
}

# Carrier, spur, output power and supply power with VSUB held offset from
# VREF, from the operating point of the whole modulator. The window opens
# after five time constants of the output's AC coupling, whose settling
# would otherwise read as ring fundamental.
proc ::llano::bench::static_level {sessionName code range trim offset name} {
    upvar #0 $sessionName session
    variable settings
    variable levelStop
    variable levelFrom
    set file [file join [dict get $settings dir] $name.txt]
    ::llano::spice::command session [join [list \
        [code_params $code] [trim_params $trim] [mode_params $range] [shift_params $offset] \
        "tran 2p [format %g $levelStop] 0 5p" \
        "wrdata $file v(load) v(xmod.pa) i(vdd)" \
        [shift_params 0] \
    ] \n]
    return [level_figures [::llano::measure::read_columns $file] $levelFrom $levelStop]
}

# Whole calibration (RANGE, CODE, TRIM) on the modulator in one session, so
# a mismatch sample sees its own DAC, ring and V-to-I.
proc ::llano::bench::calibrate {sessionName} {
    variable carriers
    set carriers [dict create]
    return [::llano::search::calibrate [list ::llano::bench::carrier_at $sessionName]]
}

# Carrier, spur and output power over the whole ring periods of a window.
proc ::llano::bench::level_figures {waves start end} {
    variable settings
    set half [expr {[dict get $settings vdd] / 2.0}]
    set time [dict get $waves time]
    set load [dict get $waves v(load)]
    lassign [::llano::measure::window $time [dict get $waves v(xmod.pa)] $half $start $end] first last periods
    set ring [expr {$periods / ($last - $first)}]
    set carrier [::llano::measure::tone $time $load [expr {3.0 * $ring}] $first $last]
    set fundamental [::llano::measure::tone $time $load $ring $first $last]
    set second [::llano::measure::tone $time $load [expr {2.0 * $ring}] $first $last]
    set power [expr {-[dict get $settings vdd] * [::llano::measure::mean $time [dict get $waves i(vdd)] $first $last]}]
    return [dict create \
        carrier_hz [expr {3.0 * $ring}] \
        spur_db    [::llano::measure::spur_db $carrier $fundamental $second] \
        dbm        [::llano::measure::dbm $carrier 50.0] \
        power_w    $power]
}
