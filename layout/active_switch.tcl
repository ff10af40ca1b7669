# Active switch layout

set layout_folder [file dirname [file normalize [info script]]]
source [file join $layout_folder comparator_core.tcl]
source [file join $layout_folder trim_array.tcl]
source [file join $layout_folder switch_output.tcl]

namespace eval active_switch {
    # Lower left corners of the three pieces
    # The output piece sits left of the core with its INN and INP pads level
    # with the core's, and the trim array right of the core with its ITRIMB
    # pad level with the core's. The gap left of the core carries four
    # control wires, the one right of it the trim and bias wires.
    variable origin
    set origin(output) {2.5 5.0}
    set origin(core) {48.6 7.5}
    set origin(array) {104.6 7.26}
    variable width 155.18
    variable height 64.4

    # Convert a point of a piece to the top cell
    proc at {piece x y} {
        variable origin
        lassign $origin($piece) x0 y0
        return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
    }

    # Paint one rectangle in microns
    proc rect {layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }

    # Draw a wire of a given width from one point to another along x or y
    proc wire {layer width x1 y1 x2 y2} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }

    # Paint a contact centred on x y with half-micron pads of both metals
    # Magic writes no via2 cut for a contact under 0.28 um and no via3 cut
    # under 0.32 um, while its own extraction still connects them.
    proc via {cut lower upper x y} {
        set half [dict get {via1 0.13 via2 0.15 via3 0.17} $cut]
        rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # Stack contacts from one metal to another on x y
    proc stack {from to x y} {
        set cuts {metal1 via1 metal2 via2 metal3 via3 metal4}
        set low [lsearch $cuts $from]
        set high [lsearch $cuts $to]
        for {set index $low} {$index < $high} {incr index 2} {
            via [lindex $cuts [expr {$index + 1}]] [lindex $cuts $index] [lindex $cuts [expr {$index + 2}]] $x $y
        }
    }

    # Draw one side of the substrate guard ring, tapped along its length
    proc ring_side {x1 y1 x2 y2} {
        rect psubdiff $x1 $y1 $x2 $y2
        if {($x2 - $x1) > ($y2 - $y1)} {
            set middle [expr {($y1 + $y2) / 2.0}]
            set cut [list [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]]
        } else {
            set middle [expr {($x1 + $x2) / 2.0}]
            set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]]
        }
        rect psubdiffcont {*}$cut
        rect locali $x1 $y1 $x2 $y2
        rect mcon {*}$cut
        rect metal1 $x1 $y1 $x2 $y2
    }

    # Label a met2 rectangle on the boundary as a port of the cell
    proc pin {name index x1 y1 x2 y2} {
        rect metal2 $x1 $y1 $x2 $y2
        label $name c metal2
        port make $index
    }
}

proc draw_active_switch {} {
    namespace eval active_switch {
        # Draw the pieces and place them
        draw_switch_output
        draw_comparator_core
        draw_trim_array
        cellname create active_switch
        load active_switch
        snap internal
        foreach piece {output core array} {
            lassign $origin($piece) x y
            box ${x}um ${y}um ${x}um ${y}um
            getcell as_$piece child ll
            select clear
        }

        # Ring the cell with substrate taps, one micron inside the boundary
        set right [expr {$width - 1.0}]
        set top [expr {$height - 1.0}]
        ring_side 1.0 1.0 $right 1.5
        ring_side 1.0 [expr {$top - 0.5}] $right $top
        ring_side 1.0 1.0 1.5 $top
        ring_side [expr {$right - 0.5}] 1.0 $right $top

        # Join the Kelvin sense pair straight across the gap, on their own wires
        set left [lindex [at output 41.2 0] 0]
        foreach {net bottom} {INN 0.0 INP 1.0} {
            lassign [at core 0.6 $bottom] right y
            rect metal2 $left $y $right [expr {$y + 0.6}]
        }

        # Run the output piece's control pads up the gap, the lowest pad to the
        # farthest column so that no stub crosses a rising wire, then along
        # met3 over the core to its pads on the top edge. A track lies lower
        # the farther right its pad is, so no drop to a pad crosses a track.
        set core_top [lindex [at core 0 54.1] 1]
        foreach {net pad column track core_pad} {
            Y 7.4 47.4 55.5 49.87
            SU 9.3 46.6 58.5 24.25
            NB 12.2 45.8 57.5 25.05
            PB 17.0 45.0 56.5 25.85
        } {
            set y [lindex [at output 41.5 $pad] 1]
            set x [lindex [at core $core_pad 0] 0]
            wire metal2 0.4 [lindex [at output 41.5 0] 0] $y $column $y
            wire metal2 0.4 $column $y $column $track
            stack metal2 metal3 $column $track
            wire metal3 0.4 $column $track $x $track
            wire metal3 0.4 $x $track $x $core_top
            stack metal2 metal3 $x $core_top
        }

        # Carry NB on to the trim array over the other tracks on met4, then
        # down the right gap
        lassign [at array 0.3 3.22] array_nb_x array_nb_y
        set core_nb_x [lindex [at core 25.05 0] 0]
        stack metal3 metal4 $core_nb_x 57.5
        wire metal4 0.4 $core_nb_x 57.5 102.6 57.5
        stack metal3 metal4 102.6 57.5
        wire metal3 0.4 102.6 57.5 102.6 $array_nb_y
        wire metal3 0.4 102.6 $array_nb_y $array_nb_x $array_nb_y
        stack metal2 metal3 $array_nb_x $array_nb_y

        # Join ITRIMB straight across, and bring ITRIMA down on met3
        lassign [at core 51.675 8.5] core_b_x core_b_y
        rect metal2 [lindex [at core 51.35 8.2] 0] [lindex [at core 51.35 8.2] 1] \
            [lindex [at array 0.6 9.04] 0] [lindex [at array 0.6 9.04] 1]
        lassign [at core 51.7 42.9] core_a_x core_a_y
        lassign [at array 0.3 7.3] array_a_x array_a_y
        stack metal2 metal3 $core_a_x $core_a_y
        wire metal3 0.4 $core_a_x $core_a_y 101.4 $core_a_y
        wire metal3 0.4 101.4 $core_a_y 101.4 $array_a_y
        stack metal2 metal3 101.4 $array_a_y
        wire metal2 0.4 101.4 $array_a_y $array_a_x $array_a_y

        # Distribute VDD on met4 above the core
        lassign [at output 0.3 7.015] output_vdd_x output_vdd_y
        lassign [at core 12.5 54.1] core_vdd_x core_vdd_y
        lassign [at array 0.3 46.6] array_vdd_x array_vdd_y
        set rail 59.8
        wire metal2 0.5 $output_vdd_x $output_vdd_y 2.0 $output_vdd_y
        wire metal2 0.5 2.0 $output_vdd_y 2.0 $rail
        stack metal2 metal4 2.0 $rail
        wire metal4 0.8 2.0 $rail 104.1 $rail
        stack metal3 metal4 $core_vdd_x $rail
        wire metal3 0.5 $core_vdd_x $rail $core_vdd_x $core_vdd_y
        stack metal2 metal3 $core_vdd_x $core_vdd_y
        stack metal2 metal4 104.1 $rail
        wire metal2 0.5 104.1 $rail 104.1 $array_vdd_y
        wire metal2 0.5 104.1 $array_vdd_y $array_vdd_x $array_vdd_y

        # Tie each piece's VSS to the guard ring
        lassign [at core 0.3 10.6] core_vss_x core_vss_y
        stack metal2 metal3 $core_vss_x $core_vss_y
        wire metal3 0.5 $core_vss_x $core_vss_y $core_vss_x 1.25
        stack metal1 metal3 $core_vss_x 1.25
        lassign [at array 0.3 1.2] array_vss_x array_vss_y
        wire metal2 0.5 $array_vss_x $array_vss_y 104.1 $array_vss_y
        wire metal2 0.5 104.1 $array_vss_y 104.1 1.25
        stack metal1 metal2 104.1 1.25

        # Bring the pins to the bottom edge and the supply to the left edge
        lassign [at output 31.0 0.0] d_x1 d_y
        lassign [at output 32.0 0.0] d_x2
        pin D 1 $d_x1 0.0 $d_x2 [expr {$d_y + 0.3}]
        lassign [at output 33.3 0.0] vss_x1
        lassign [at output 35.7 0.0] vss_x2
        pin VSS 2 $vss_x1 0.0 $vss_x2 [expr {$d_y + 0.3}]
        stack metal1 metal2 [expr {($vss_x1 + $vss_x2) / 2.0}] 1.25
        pin VDD 3 0.0 [expr {$output_vdd_y - 0.3}] 1.75 [expr {$output_vdd_y + 0.3}]
        set index 4
        foreach {name x} {T3 28.0 T2 32.8 T1 38.7 T0 43.5} {
            lassign [at array $x 0.0] x1 y1
            pin $name $index $x1 0.0 [expr {$x1 + 0.6}] [expr {$y1 + 0.3}]
            incr index
        }
        lassign [at output 29.8 0.0] gate_x1
        lassign [at output 30.4 0.0] gate_x2
        pin GATE 8 $gate_x1 0.0 $gate_x2 [expr {$d_y + 0.3}]
    }
}

# Draw the cell and write it where the run started
draw_active_switch
select top cell
writeall force
gds write active_switch.gds
quit -noprompt
