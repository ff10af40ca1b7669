# Clamp control

namespace eval clamp {
    # Rows of the control band
    # nfets stand on the nfet base with their gates up, pfets hang from the
    # pfet top with their gates down, as in the phase generator.
    variable vss_rail {44.35 44.76}
    variable nfet_base 45.1
    variable pfet_top 52.2
    variable supply_rail {53.05 53.46}

    # Devices: name, model, x, length, width, rail of the source ("-" for none)
    variable control_devices {
        xmb2 pfet_01v8 3.0 2 2 VDDC
        xmb3 pfet_01v8 6.0 2 2 VDDC
        xmg2 pfet_01v8 16.0 16 0.5 VDDC
        xmg5 pfet_01v8 27.0 4 0.5 VDDC
        xmg4 pfet_01v8 32.0 4 0.5 VDDC
        xmo1b pfet_01v8 35.4 0.5 0.42 -
        xmo1a pfet_01v8 36.9 0.5 0.42 VDDC
        xmo1c pfet_01v8 38.4 0.5 0.42 -
        xmo3 pfet_01v8 42.0 0.15 1 VREC
        xmo5 pfet_01v8 44.25 0.5 0.42 VREC
        xmo7 pfet_01v8 45.75 0.5 0.42 VREC
        xmb1 nfet_01v8 12.0 16 0.5 VSS
        xmg1 nfet_01v8 23.355 2 0.5 VSS
        xmo2b nfet_01v8 35.4 0.5 0.42 -
        xmo2a nfet_01v8 36.9 0.5 0.42 VSS
        xmo2c nfet_01v8 38.4 0.5 0.42 -
        xmo4 nfet_01v8 42.0 2 0.42 VSS
        xmo6 nfet_01v8 44.25 0.15 2 VSS
        xmo8 nfet_01v8 45.75 0.15 1 VSS
    }

    # Sources on the left strips except MG5, which faces MG2, and the
    # trigger's middle column, whose left strips carry P1 and N1
    variable source_side
    array set source_side {xmg5 1 xmo1a 1 xmo2a 1}

    # Height of the ON run on met3, and the x of each output on met2
    variable on_y 47.3
    variable output_x

    # Shunt, its gate bars joined on the left
    variable shunt_x 51.0
    variable shunt_y 46.8

    # Return the x of a strip, the y span of a channel or of a gate pad
    proc strip {name side} {
        variable geometry
        lassign $geometry($name) x y length width
        return [expr {$x + $side * ($length / 2.0 + 0.145)}]
    }

    proc channel {name} {
        variable geometry
        lassign $geometry($name) x y length width
        return [list [expr {$y - $width / 2.0}] [expr {$y + $width / 2.0}]]
    }

    proc pad {name} {
        variable geometry
        lassign $geometry($name) x y length width kind
        lassign [channel $name] bottom top
        if {$kind eq "nfet"} {
            return [list [expr {$top + 0.16}] [expr {$top + 0.39}]]
        }
        return [list [expr {$bottom - 0.435}] [expr {$bottom - 0.205}]]
    }

    # Draw the bias, the second stage, the Schmitt trigger and the output inverters
    proc draw_control {} {
        variable control_devices
        variable source_side
        variable geometry
        variable vss_rail
        variable nfet_base
        variable pfet_top
        variable supply_rail
        variable on_y
        variable output_x

        # Place the devices and tie their sources to the rails
        foreach {name model x length width supply} $control_devices {
            if {[string match nfet* $model]} {
                set y [expr {$nfet_base + $width / 2.0}]
                set options {topc 1 botc 0}
                set kind nfet
            } else {
                set y [expr {$pfet_top - $width / 2.0}]
                set options {topc 0 botc 1}
                set kind pfet
            }
            device $name $model $x $y w $width l $length nf 1 {*}$options
            set geometry($name) [list $x $y $length $width $kind]
            if {$supply eq "-"} {
                continue
            }
            set side [expr {[info exists source_side($name)] ? 1 : -1}]
            set source [strip $name $side]
            if {$kind eq "nfet"} {
                rect metal1 [expr {$source - 0.115}] [lindex $vss_rail 0] [expr {$source + 0.115}] [expr {$nfet_base + 0.1}]
            } else {
                rect metal1 [expr {$source - 0.115}] [expr {$pfet_top - 0.1}] [expr {$source + 0.115}] [expr {[lindex $supply_rail 0] + 0.1}]
            }
        }

        # Draw the wells with their taps and rails
        lassign $supply_rail low high
        rect nwell 1.53 49.7 39.78 [expr {$high + 0.18}]
        tap nsubdiff nsubdiffcont 1.71 $low 39.6 $high
        rect metal1 1.5 $low 1.71 $high
        rect nwell 41.455 50.2 46.47 [expr {$high + 0.18}]
        tap nsubdiff nsubdiffcont 41.65 $low 46.29 $high
        tap psubdiff psubdiffcont 0.5 [lindex $vss_rail 0] 49.4 [lindex $vss_rail 1]

        # Join the PB gates of MB2, MB3 and MG2 and the drain of MB2
        lassign [pad xmb2] bottom top
        rect metal1 2.02 $bottom 9.13 $top
        rect metal1 8.87 $bottom 9.13 [lindex [pad xmg2] 1]
        rect metal1 [expr {[strip xmb2 1] - 0.245}] $bottom [expr {[strip xmb2 1] + 0.115}] [expr {$pfet_top - 1.9}]

        # Bring the MB1 drain up to the MG2 gate (PB)
        set drain [strip xmb1 1]
        rect metal1 [expr {$drain - 0.115}] $nfet_base 20.75 [expr {$nfet_base + 0.5}]
        rect metal1 20.49 $nfet_base 20.75 [lindex [pad xmg2] 1]

        # Join the drains of MG2, MG5 and MG1 (YB)
        rect metal1 [expr {[strip xmg2 1] - 0.115}] [expr {$pfet_top - 0.5}] [expr {[strip xmg5 -1] + 0.115}] $pfet_top
        rect metal1 [expr {[strip xmg1 1] - 0.115}] $nfet_base 24.75 [expr {$nfet_base + 0.5}]
        rect metal1 24.49 $nfet_base 24.75 [expr {$pfet_top - 0.4}]

        # Join the PY gates of MG5 and MG4 and the drain of MG4
        lassign [pad xmg5] bottom top
        rect metal1 25.02 $bottom 33.98 $top
        rect metal1 [expr {[strip xmg4 1] - 0.245}] $bottom [expr {[strip xmg4 1] + 0.115}] [expr {$pfet_top - 0.4}]

        # Link the gates of each column
        foreach {nfet pfet} {xmo2b xmo1b xmo2a xmo1a xmo2c xmo1c xmo4 xmo3 xmo6 xmo5 xmo8 xmo7} {
            set x [lindex $geometry($nfet) 0]
            rect metal1 [expr {$x - 0.13}] [lindex [pad $nfet] 0] [expr {$x + 0.13}] [lindex [pad $pfet] 1]
        }
        rect metal1 44.12 50.2 45.88 50.43

        # Draw the Schmitt trigger
        draw_trigger

        # Join the output of each inverter on met2
        # The nfet drain is reached by a short jog along its strip, so the
        # rising wire keeps clear of the gate link.
        foreach {nfet pfet x net} {xmo4 xmo3 43.145 GB xmo6 xmo5 44.85 G xmo8 xmo7 46.145 CLAMP} {
            set lower [strip $nfet 1]
            set upper [strip $pfet 1]
            set lower_y [expr {[lindex [channel $nfet] 0] + 0.5 * min(1.0, [lindex $geometry($nfet) 3])}]
            set upper_y [expr {[lindex [channel $pfet] 1] - 0.5 * min(1.0, [lindex $geometry($pfet) 3])}]
            via1 $lower $lower_y
            via1 $upper $upper_y
            rect metal2 [expr {min($lower, $x) - 0.13}] [expr {$lower_y - 0.16}] [expr {max($lower, $x) + 0.13}] [expr {$lower_y + 0.16}]
            rect metal2 [expr {min($upper, $x) - 0.13}] [expr {$upper_y - 0.16}] [expr {max($upper, $x) + 0.13}] [expr {$upper_y + 0.16}]
            rect metal2 [expr {$x - 0.13}] $lower_y [expr {$x + 0.13}] $upper_y
            set output_x($net) $x
        }

        # Carry ON to the second inverter on met3 and GB to the third on met2
        set x [lindex $geometry(xmo3) 0]
        rect metal3 $output_x(ON) [expr {$on_y - 0.15}] $x [expr {$on_y + 0.15}]
        stack metal1 metal3 $x $on_y
        set x [lindex $geometry(xmo5) 0]
        set y 49.0
        rect metal2 [expr {$output_x(GB) - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via1 $x $y
    }

    # Wire the Schmitt trigger
    # MO1B and MO2B on the left drive ON, MO1A and MO2A in the middle tie to
    # the rails, and MO1C and MO2C on the right feed ON back to P1 and N1.
    proc draw_trigger {} {
        variable geometry
        variable vss_rail
        variable supply_rail
        variable on_y
        variable output_x

        # Take ON from the left strips of the outer column on met2
        set x [strip xmo1b -1]
        set lower_y [lindex $geometry(xmo2b) 1]
        set upper_y [lindex $geometry(xmo1b) 1]
        via1 $x $lower_y
        via1 $x $upper_y
        rect metal2 [expr {$x - 0.13}] $lower_y [expr {$x + 0.13}] $upper_y
        via2 $x $on_y
        set output_x(ON) $x

        # Join P1 and N1 across the gap, then over the middle column on met2
        foreach {left middle right} {xmo1b xmo1a xmo1c xmo2b xmo2a xmo2c} {
            set y [lindex $geometry($left) 1]
            lassign [channel $left] bottom top
            set from [strip $left 1]
            set to [strip $right -1]
            rect metal1 [expr {$from - 0.115}] $bottom [expr {[strip $middle -1] + 0.115}] $top
            via1 $from $y
            via1 $to $y
            rect metal2 $from [expr {$y - 0.13}] $to [expr {$y + 0.13}]
        }

        # Bring YB in on met2 and join the gates of the two left columns on met1
        # YB drops to met1 short of the ON wire, which it then passes under.
        set y 48.5
        set drop [expr {$output_x(ON) - 0.6}]
        rect metal2 24.49 [expr {$y - 0.13}] $drop [expr {$y + 0.13}]
        via1 24.62 $y
        via1 $drop $y x
        rect metal1 $drop [expr {$y - 0.13}] [expr {[lindex $geometry(xmo1a) 0] + 0.13}] [expr {$y + 0.13}]

        # Carry ON to the gates of the feedback column
        set y 49.4
        set x [lindex $geometry(xmo1c) 0]
        rect metal2 $output_x(ON) [expr {$y - 0.13}] $x [expr {$y + 0.13}]
        via1 $x $y

        # Drop the MO1C drain to the VSS rail on met2 and raise the MO2C
        # drain to the VDDC rail on met1, both to the right of the column
        # The two wires share one track on different metals, because each
        # must pass the other's device.
        set x [expr {[lindex $geometry(xmo1c) 0] + 0.9}]
        set strip [strip xmo1c 1]
        set y [lindex $geometry(xmo1c) 1]
        via1 $strip $y
        rect metal2 [expr {$strip - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {[lindex $vss_rail 0] + 0.05}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        via1 $x [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
        lassign [channel xmo2c] bottom top
        rect metal1 [expr {[strip xmo2c 1] - 0.115}] $bottom [expr {$x + 0.13}] $top
        rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {[lindex $supply_rail 0] + 0.1}]
    }

    proc draw_shunt {} {
        variable shunt_x
        variable shunt_y
        variable vss_rail
        variable supply_rail
        variable width
        variable height
        set x $shunt_x
        set y $shunt_y
        device xmsh nfet_01v8 $x $y w 2 l 0.15 nf 4

        # Drop every strip onto met2, sources down to the VSS bar and
        # drains up to the VREC strap
        set bar_low [lindex $vss_rail 0]
        set bar_high 45.2
        set strap_low 48.5
        for {set index -2} {$index <= 2} {incr index} {
            set strip [expr {$x + 0.48 * $index}]
            rect via1 [expr {$strip - 0.13}] [expr {$y - 0.85}] [expr {$strip + 0.13}] [expr {$y + 0.85}]
            rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.88}] [expr {$strip + 0.13}] [expr {$y + 0.88}]
            if {$index % 2 == 0} {
                rect metal2 [expr {$strip - 0.13}] $bar_low [expr {$strip + 0.13}] [expr {$y + 0.88}]
            } else {
                rect metal2 [expr {$strip - 0.13}] [expr {$y - 0.88}] [expr {$strip + 0.13}] $strap_low
            }
        }

        # Join the gate contacts above and below and link them on the left
        set left [expr {$x - 1.53}]
        rect metal1 $left [expr {$y + 1.16}] [expr {$x + 0.885}] [expr {$y + 1.39}]
        rect metal1 $left [expr {$y - 1.39}] [expr {$x + 0.405}] [expr {$y - 1.16}]
        rect metal1 $left [expr {$y - 1.39}] [expr {$left + 0.26}] [expr {$y + 2.06}]

        # Draw the VSS bar and strap, tied to the control rail and the ring
        set strap_left 53.5
        set ring [expr {$width - 0.45}]
        rect metal2 48.5 $bar_low $width $bar_high
        rect via1 48.6 [lindex $vss_rail 0] 49.3 [lindex $vss_rail 1]
        rect metal2 $strap_left $bar_low $width $height
        rect via1 [expr {$ring - 0.2}] [expr {$bar_low + 0.05}] [expr {$ring + 0.2}] [expr {$height - 0.55}]
        rect via1 $strap_left [expr {$height - 0.65}] [expr {$ring - 0.5}] [expr {$height - 0.25}]
        rect metal3 $strap_left $bar_low $width $height
        rect via2 [expr {$strap_left + 0.1}] [expr {$bar_low + 0.1}] [expr {$width - 0.1}] [expr {$height - 0.1}]

        # Draw the VREC strap over the drains and join the VREC rail to it
        set strap_right 53.0
        rect metal2 50.39 $strap_low $strap_right $height
        rect metal3 50.39 49.0 $strap_right $height
        rect via2 50.49 49.1 [expr {$strap_right - 0.1}] [expr {$height - 0.1}]
        lassign $supply_rail low high
        rect metal1 43.79 $low 51.0 $high
        rect via1 50.45 [expr {$low + 0.05}] 50.95 [expr {$high - 0.05}]
        return [list $left $strap_left $strap_right]
    }
}
