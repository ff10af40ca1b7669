# Clamp layout

namespace eval clamp {
    variable width 56.0
    variable height 56.0

    proc um {value} {
        return [format %.3fum $value]
    }

    # Paint one rectangle in microns
    proc rect {layer x1 y1 x2 y2} {
        box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    # Paint a via1 on x y, its pads long along x or y
    proc via1 {x y {long y}} {
        lassign [expr {$long eq "y" ? {0.13 0.16} : {0.16 0.13}}] half_x half_y
        foreach metal {metal1 metal2} {
            rect $metal [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # Paint a via2 on x y, its pads long along x or y
    # Magic writes no via2 cut for a contact under 0.28 um.
    proc via2 {x y {long y}} {
        lassign [expr {$long eq "y" ? {0.14 0.185 0.165 0.185} : {0.185 0.14 0.185 0.165}}] \
            lower_x lower_y upper_x upper_y
        rect metal2 [expr {$x - $lower_x}] [expr {$y - $lower_y}] [expr {$x + $lower_x}] [expr {$y + $lower_y}]
        rect metal3 [expr {$x - $upper_x}] [expr {$y - $upper_y}] [expr {$x + $upper_x}] [expr {$y + $upper_y}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    # Paint a via3 on x y with its met3 and met4 pads
    # Magic writes no via3 cut for a contact under 0.32 um.
    proc via3 {x y} {
        foreach metal {metal3 metal4} {
            rect $metal [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        rect via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    }

    # Stack contacts from one metal to another on x y
    proc stack {from to x y} {
        set metals {metal1 metal2 metal3 metal4}
        for {set index [lsearch $metals $from]} {$index < [lsearch $metals $to]} {incr index} {
            via[expr {$index + 1}] $x $y
        }
    }

    # Move a generated cell so that the middle of some of its layers lands on x y
    proc centre_on {name layers x y} {
        pushstack [instance list celldef $name]
        select top cell
        lassign [box values] left bottom
        select area $layers
        lassign [select bbox] x1 y1 x2 y2
        select clear
        popstack
        select cell $name
        move to [um [expr {$x + $left - ($x1 + $x2) / 2.0}]] [um [expr {$y + $bottom - ($y1 + $y2) / 2.0}]]
        select clear
    }

    # Generate one device and move the middle of its channels to x y
    # The generator shifts the channel off the cell origin when the gate is
    # contacted on one side only, so the offset is read back from the cell.
    proc device {name model x y args} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$model $name guard 0 {*}$args
        centre_on $name nmos,nmoslvt,pmos,pmoslvt,mvnmos,nnmos $x $y
    }

    # Draw a tap strip with its contacts up to met1
    proc tap {diffusion contact x1 y1 x2 y2} {
        rect $diffusion $x1 $y1 $x2 $y2
        if {($x2 - $x1) > ($y2 - $y1)} {
            set middle [expr {($y1 + $y2) / 2.0}]
            set cut [list [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]]
        } else {
            set middle [expr {($x1 + $x2) / 2.0}]
            set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]]
        }
        rect $contact {*}$cut
        rect locali $x1 $y1 $x2 $y2
        rect mcon {*}$cut
        rect metal1 $x1 $y1 $x2 $y2
    }

    # Label a rectangle on the boundary as a port of the cell
    proc pin {name index layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }
}

set layout_folder [file dirname [file normalize [info script]]]
foreach piece {clamp_mirror clamp_reference clamp_control} {
    source [file join $layout_folder $piece.tcl]
}

proc draw_clamp {} {
    namespace eval clamp {
        cellname create clamp
        load clamp
        units microns
        snap internal

        # Draw the reference, the mirror and the switches
        lassign [draw_thick] py_x ref_x
        draw_natives $ref_x
        draw_mirror
        draw_switches
        draw_capacitor
        draw_spines

        # Draw the divider and the input pair
        lassign [draw_divider] vddc_x s2_x tap_x
        set ref_run [draw_pair $tap_x]

        # Run TAP up from the divider to the pair's gate line
        variable divider_y
        rect metal1 [expr {$tap_x - 0.13}] $divider_y [expr {$tap_x + 0.13}] [expr {$ref_run + 0.5}]

        # Carry REF up the left side from the bar to the pair
        variable bar_y
        set x 3.0
        set y [expr {[lindex $bar_y 0] + 0.115}]
        via1 $x $y x
        via2 $x $y x
        rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ref_run + 0.15}]
        rect metal3 [expr {$x - 0.15}] [expr {$ref_run - 0.15}] $pair_x [expr {$ref_run + 0.15}]

        # Draw the control band and the shunt
        draw_control
        lassign [draw_shunt] shunt_gate vss_strap vrec_strap

        # Carry Y up to the pair and on to the MG1 gate
        variable spine_x
        variable row_y
        set x $spine_x(Y)
        set y 46.6
        rect metal3 [expr {$x - 0.15}] [lindex $row_y 6] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal3 23.355 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        stack metal1 metal3 23.355 $y
        rect metal1 23.225 45.9 23.485 $y

        # Carry S2 from the divider to the MB1 gate
        set y 45.9
        stack metal1 metal3 $s2_x $divider_y
        rect metal3 [expr {$s2_x - 0.15}] $divider_y [expr {$s2_x + 0.15}] [expr {$y + 0.15}]
        rect metal3 19.0 [expr {$y - 0.15}] [expr {$s2_x + 0.15}] [expr {$y + 0.15}]
        via2 19.0 $y x
        via1 19.0 $y x

        # Carry ON from the trigger down to the hysteresis switch
        variable switch_x0
        variable on_stack_y
        variable on_y
        variable output_x
        set y $on_y
        rect metal3 $output_x(ON) [expr {$y - 0.15}] [expr {$switch_x0 + 0.15}] [expr {$y + 0.15}]
        rect metal3 [expr {$switch_x0 - 0.15}] $on_stack_y [expr {$switch_x0 + 0.15}] [expr {$y + 0.15}]

        # Carry PY from MG3 up to the MG5 and MG4 gates
        variable thick_y
        set y 48.0
        rect metal3 [expr {$py_x - 0.15}] $thick_y [expr {$py_x + 0.15}] [expr {$y + 0.15}]
        rect metal3 29.5 [expr {$y - 0.15}] [expr {$py_x + 0.15}] [expr {$y + 0.15}]
        stack metal1 metal3 29.5 $y
        rect metal1 29.37 $y 29.63 51.3

        # Carry G from the third inverter to the shunt gates
        set y 48.7
        set x [expr {$shunt_gate + 0.13}]
        via2 $output_x(G) $y
        rect metal3 $output_x(G) [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        stack metal1 metal3 $x $y

        # Carry TAIL from MB3 down to the pair's tap
        set x 7.145
        via1 $x 51.2
        via1 $x 43.6
        rect metal2 [expr {$x - 0.13}] 43.6 [expr {$x + 0.13}] 51.2

        # Distribute VDDC from the control rail to MS1 and MN1
        set rail 53.25
        stack metal1 metal3 $vddc_x $rail
        rect metal3 [expr {$vddc_x - 0.15}] $divider_y [expr {$vddc_x + 0.15}] $rail
        stack metal1 metal3 $vddc_x $divider_y
        set drop 45.5
        stack metal1 metal3 37.0 $rail
        rect metal3 37.0 [expr {$rail - 0.15}] $drop [expr {$rail + 0.15}]
        via2 $drop $rail
        variable native_x0
        variable native_y
        set x [expr {$native_x0 - 0.395}]
        rect metal2 [expr {$drop - 0.13}] $native_y [expr {$drop + 0.13}] $rail
        rect metal2 $x [expr {$native_y - 0.13}] $drop [expr {$native_y + 0.13}]
        via1 $x $native_y

        # Label the ports, supplies and output on the top edge
        set edge [expr {$height - 0.6}]
        via1 20.0 $rail
        rect metal2 19.7 $rail 20.3 $height
        pin VREC 1 metal2 50.39 $edge $vrec_strap $height
        pin VDDC 2 metal2 19.7 $edge 20.3 $height
        pin VSS 3 metal2 $vss_strap $edge $width $height
        set x $output_x(CLAMP)
        rect metal2 [expr {$x - 0.13}] 51.99 [expr {$x + 0.13}] $height
        pin CLAMP 4 metal2 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $height

        # Label the trim inputs on the right edge
        variable gate_line_y
        set index 5
        foreach net {U4 U3 U2 U1 U0} {
            set y $gate_line_y($net)
            pin TC[string index $net 1] $index metal2 [expr {$width - 0.6}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]
            incr index
        }

        # Ring the cell with substrate taps just inside its boundary
        set right [expr {$width - 0.2}]
        set top [expr {$height - 0.2}]
        tap psubdiff psubdiffcont 0.2 0.2 $right 0.7
        tap psubdiff psubdiffcont 0.2 [expr {$top - 0.5}] $right $top
        tap psubdiff psubdiffcont 0.2 0.2 0.7 $top
        tap psubdiff psubdiffcont [expr {$right - 0.5}] 0.2 $right $top
    }
}

# Draw the cell and write it where the run started
draw_clamp
select top cell
writeall force
gds write clamp.gds
quit -noprompt
