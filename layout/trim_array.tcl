# Trim array layout

namespace eval trim_array {

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc via {x y} {
        foreach {layer half} {metal1 0.16 metal2 0.16 via 0.13} {
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }

    proc pin {name x1 y1 x2 y2} {
        rect metal2 $x1 $y1 $x2 $y2
        label $name c metal2
    }

    # Draw a tap strip with its contacts, with or without the mcon row
    proc tap {diffusion contact x1 y1 x2 y2 {metal 1}} {
        rect $diffusion $x1 $y1 $x2 $y2
        if {($x2 - $x1) > ($y2 - $y1)} {
            set middle [expr {($y1 + $y2) / 2.0}]
            set cut [list [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]]
            set local [list [expr {$x1 + 0.04}] [expr {$middle - 0.085}] [expr {$x2 - 0.04}] [expr {$middle + 0.085}]]
        } else {
            set middle [expr {($x1 + $x2) / 2.0}]
            set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]]
            set local [list [expr {$middle - 0.085}] [expr {$y1 + 0.04}] [expr {$middle + 0.085}] [expr {$y2 - 0.04}]]
        }
        rect $contact {*}$cut
        rect locali {*}$local
        if {$metal} {
            rect mcon {*}$cut
        }
    }

    # Generate a device and move the middle of its channel to x, y
    # With one gate contact the generator shifts the channel off the cell
    # origin, so the offset is read back from the generated cell.
    proc device {name device x y args} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name nf 1 guard 0 {*}$args
        set saved [units]
        units microns
        pushstack [instance list celldef $name]
        select top cell
        lassign [box values] left bottom
        select area nmos,nmoslvt,pmos,pmoslvt
        lassign [select bbox] x1 y1 x2 y2
        select clear
        popstack
        select cell $name
        move to [um [expr {$x + $left - ($x1 + $x2) / 2.0}]] [um [expr {$y + $bottom - ($y1 + $y2) / 2.0}]]
        select clear
        units {*}$saved
    }
}

proc draw_trim_array {} {
    # Open the cell and clear anything left from an earlier call
    if {[cellname list exists as_array] eq "0"} {
        cellname create as_array
    }
    load as_array
    select top cell
    select area
    delete
    select clear

    # Set the array grid
    # Rows 0 and 15 are dummies. Every group is symmetric about the middle
    # of rows 7 and 8, except MU1 and one MPU diode, which flank it.
    set column_x {11.25 35.5}
    set row_y0 13.7
    set pitch 2.1
    set top_row 15
    set column_nets {
        {dummy UB3 IBIAS UB2 ITRIMB IBIAS UB3 UB0 UB1 UB3 IBIAS ITRIMB UB2 IBIAS UB3 dummy}
        {dummy UB3 IBIAS UB2 ITRIMB IBIAS UB3 UB1 IBIAS UB3 IBIAS ITRIMB UB2 IBIAS UB3 dummy}
    }
    set unit_names(IBIAS) {MPU1 MPU2 MPU3 MPU4 MPU5 MPU6 MPU7 MPU8 MPU9}
    set unit_names(ITRIMB) {MPK MPK2 MPK3 MPK4}
    set unit_names(UB0) {MU1}
    set unit_names(UB1) {MU2 MU3}
    set unit_names(UB2) {MU4 MU5 MU6 MU7}
    set unit_names(UB3) {MU8 MU9 MU10 MU11 MU12 MU13 MU14 MU15}

    # Set the drain tracks, one set beside each column
    set track_x(0,IBIAS) 21.75
    set track_x(0,UB3) 22.23
    set track_x(0,UB2) 22.71
    set track_x(0,UB1) 23.19
    set track_x(0,UB0) 23.67
    set track_x(0,ITRIMB) 24.15
    set track_x(1,IBIAS) 46.0
    set track_x(1,UB3) 46.48
    set track_x(1,UB2) 46.96
    set track_x(1,UB1) 47.44
    set track_x(1,ITRIMB) 47.92

    # Set the channel lines below the array
    set line_y(ITRIMA) 7.3
    set line_y(UB0) 7.78
    set line_y(UB1) 8.26
    set line_y(ITRIMB) 8.74
    set line_y(UB2) 9.22
    set line_y(UB3) 9.7
    set line_y(IBIAS) 10.18

    # Set the bit slices, bit 0 on the right
    set bit_width {0.5 1 2 4}
    set slice_x {41.0 36.2 30.3 25.5}
    set last_slice [lindex $slice_x 0]

    # Set the outline of the well and the supply buses
    set right_edge 48.08
    set top_edge 47.1
    set well_bottom 10.4
    set well_right 46.7
    set bus_bottom 11.9
    set bus_top 47.0
    set row_bottom_m1 [expr {$row_y0 + 0.885}]
    set row_top_m1 [expr {$row_y0 + $top_row * $pitch - 0.885}]

    # Place the unit array
    # Every unit has its source on the left strip and its drain on the right.
    foreach x $column_x nets $column_nets column {0 1} {
        set row 0
        foreach net $nets {
            set y [expr {$row_y0 + $row * $pitch}]
            if {$net eq "dummy"} {
                set name dummy_$column$row
            } else {
                set name [lindex $unit_names($net) 0]
                set unit_names($net) [lrange $unit_names($net) 1 end]
            }
            trim_array::device $name pfet_01v8_lvt $x $y w 0.9 l 20

            # Tie a dummy to the supply, or take the drain to its track
            if {$net eq "dummy"} {
                trim_array::rect metal1 [expr {$x - 10.26}] [expr {$y - 0.885}] [expr {$x + 10.26}] [expr {$y + 0.885}]
            } else {
                set track $track_x($column,$net)
                set track_top($column,$net) $y
                trim_array::rect metal1 [expr {$x + 10.03}] [expr {$y - 0.16}] [expr {$track + 0.16}] [expr {$y + 0.16}]
                trim_array::via $track $y
            }
            incr row
        }

        # Join the gates of neighbouring units and collect them on the centre line
        for {set row 1} {$row < $top_row - 1} {incr row} {
            set y [expr {$row_y0 + $row * $pitch}]
            trim_array::rect metal1 [expr {$x - 9.98}] [expr {$y + 0.655}] [expr {$x + 9.98}] [expr {$y + $pitch - 0.655}]
            trim_array::via $x [expr {$y + $pitch / 2.0}]
        }
        trim_array::rect metal2 [expr {$x - 0.16}] [expr {$line_y(IBIAS) - 0.16}] [expr {$x + 0.16}] [expr {$y + $pitch / 2.0 + 0.16}]
        trim_array::via $x $line_y(IBIAS)
    }

    # Draw the supply rails and buses of the array
    set rail_a_right [expr {[lindex $column_x 0] - 10.14}]
    set rail_b_right [expr {[lindex $column_x 1] - 10.14}]
    trim_array::rect metal1 0.2 $bus_bottom $rail_a_right $bus_top
    trim_array::rect metal1 [expr {$rail_b_right - 0.89}] $bus_bottom $rail_b_right $bus_top
    trim_array::rect metal1 0.2 $bus_bottom 46.6 $row_bottom_m1
    trim_array::rect metal1 0.2 $row_top_m1 46.6 $bus_top

    # Draw the well taps
    # The right column carries no mcon, because the drain stubs cross it on
    # metal1. It reaches the supply through locali at its ends.
    set tap_bottom 12.0
    set tap_top [expr {$row_y0 + $top_row * $pitch + 1.66}]
    trim_array::tap nsubdiff nsubdiffcont 0.25 $tap_bottom 46.51 [expr {$tap_bottom + 0.41}]
    trim_array::tap nsubdiff nsubdiffcont 0.25 [expr {$tap_top - 0.41}] 46.51 $tap_top
    trim_array::tap nsubdiff nsubdiffcont 0.25 $tap_bottom 0.66 $tap_top
    trim_array::tap nsubdiff nsubdiffcont [expr {$rail_b_right - 0.86}] $tap_bottom [expr {$rail_b_right - 0.45}] $tap_top
    trim_array::tap nsubdiff nsubdiffcont 46.1 $tap_bottom 46.51 $tap_top 0
    trim_array::rect nwell 0 $well_bottom $well_right $top_edge

    # Draw the array drain tracks
    foreach column {0 1} {
        foreach net {IBIAS UB3 UB2 UB1 UB0 ITRIMB} {
            if {![info exists track_x($column,$net)]} {
                continue
            }
            set x $track_x($column,$net)
            trim_array::rect metal2 [expr {$x - 0.16}] [expr {$line_y($net) - 0.16}] [expr {$x + 0.16}] [expr {$track_top($column,$net) + 0.16}]
            trim_array::via $x $line_y($net)
        }
    }

    # Draw the channel lines
    trim_array::rect metal1 0.24 [expr {$line_y(ITRIMA) - 0.16}] [expr {$last_slice + 0.165}] [expr {$line_y(ITRIMA) + 0.16}]
    trim_array::rect metal1 0.24 [expr {$line_y(ITRIMB) - 0.16}] $right_edge [expr {$line_y(ITRIMB) + 0.16}]
    trim_array::rect metal1 [expr {$track_x(0,UB0) - 0.16}] [expr {$line_y(UB0) - 0.16}] \
        [expr {$last_slice + 1.26}] [expr {$line_y(UB0) + 0.16}]
    foreach net {UB1 UB2 UB3} {
        trim_array::rect metal1 [expr {$track_x(0,$net) - 0.16}] [expr {$line_y($net) - 0.16}] \
            [expr {$track_x(1,$net) + 0.16}] [expr {$line_y($net) + 0.16}]
    }
    trim_array::rect metal1 [expr {[lindex $column_x 0] - 0.16}] [expr {$line_y(IBIAS) - 0.16}] \
        [expr {$track_x(1,IBIAS) + 0.16}] [expr {$line_y(IBIAS) + 0.16}]

    # Place the current source that feeds the diodes
    set source_y 2.65
    trim_array::device MNU nfet_01v8 [lindex $column_x 0] $source_y w 0.5 l 20 topc 1 botc 0

    # Wire its source, gate and drain
    set left [expr {[lindex $column_x 0] - 10.26}]
    set right [expr {[lindex $column_x 0] + 10.03}]
    trim_array::rect metal1 $left 1.5 [expr {$left + 0.23}] 2.4
    trim_array::via 1.56 3.22
    trim_array::rect metal2 0 3.06 1.72 3.38
    trim_array::rect metal1 $right [expr {$source_y - 0.16}] [expr {$track_x(0,IBIAS) + 0.16}] [expr {$source_y + 0.16}]
    trim_array::via $track_x(0,IBIAS) $source_y
    trim_array::rect metal2 [expr {$track_x(0,IBIAS) - 0.16}] [expr {$source_y - 0.16}] \
        [expr {$track_x(0,IBIAS) + 0.16}] $line_y(IBIAS)

    # Place one slice of switches and inverter per bit
    # The UB strips of each steering pair face each other. MSA has its gate
    # contact below and MSB above, so that both gate jogs clear the pair.
    set inverter_y 11.3
    set switch_bottom 2.4
    set inverter_n_y 2.0
    foreach bit {0 1 2 3} width $bit_width s $slice_x {
        set y [expr {$switch_bottom + $width / 2.0}]
        set gate_low [expr {$switch_bottom - 0.39}]
        set gate_high [expr {$switch_bottom + $width + 0.16}]
        trim_array::device MSA$bit nfet_01v8_lvt [expr {$s + 0.4}] $y w $width l 0.5 topc 0 botc 1
        trim_array::device MSB$bit nfet_01v8_lvt [expr {$s + 1.8}] $y w $width l 0.5 topc 1 botc 0
        trim_array::device MNI$bit nfet_01v8 [expr {$s + 3.865}] $inverter_n_y w 0.42 l 0.15 topc 1 botc 0
        trim_array::device MPI$bit pfet_01v8_lvt [expr {$s + 3.0}] $inverter_y w 0.42 l 1 topc 0 botc 1
        set t_x [expr {$s + 2.8}]
        set tb_x [expr {$s + 3.645}]

        # Join the UB strips and drop the steering nets from the channel
        trim_array::rect metal1 [expr {$s + 0.68}] [expr {$y - 0.16}] [expr {$s + 1.52}] [expr {$y + 0.16}]
        foreach net [list ITRIMA UB$bit ITRIMB] x [list [expr {$s + 0.005}] [expr {$s + 1.1}] [expr {$s + 2.195}]] {
            trim_array::via $x $y
            trim_array::via $x $line_y($net)
            trim_array::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$line_y($net) + 0.16}]
        }

        # Gather the T gates on the T line
        trim_array::rect metal1 [expr {$s + 0.17}] $gate_low $t_x [expr {$gate_low + 0.23}]
        trim_array::rect metal1 $t_x [expr {$inverter_n_y + 0.37}] [expr {$s + 4.01}] [expr {$inverter_n_y + 0.6}]
        trim_array::rect metal1 [expr {$t_x - 0.16}] 1.965 [expr {$t_x + 0.16}] 2.69
        trim_array::via $t_x 2.33
        trim_array::via $t_x [expr {$inverter_y - 0.57}]
        trim_array::rect metal2 [expr {$t_x - 0.16}] 0 [expr {$t_x + 0.16}] [expr {$inverter_y - 0.41}]

        # Gather the TB gate and drains on the TB line
        trim_array::rect metal1 [expr {$s + 1.57}] $gate_high $tb_x [expr {$gate_high + 0.23}]
        trim_array::via $tb_x [expr {$gate_high + 0.115}]
        trim_array::via $tb_x $inverter_n_y
        trim_array::via $tb_x $inverter_y
        trim_array::rect metal2 [expr {$tb_x - 0.16}] [expr {$inverter_n_y - 0.16}] [expr {$tb_x + 0.16}] [expr {$inverter_y + 0.16}]

        # Tie the inverter sources to the supplies
        trim_array::rect metal1 [expr {$s + 3.97}] 1.5 [expr {$s + 4.2}] [expr {$inverter_n_y - 0.21}]
        trim_array::rect metal1 [expr {$s + 2.24}] [expr {$inverter_y + 0.21}] [expr {$s + 2.47}] $bus_bottom

        # Label the bit input on the bottom edge
        trim_array::pin T$bit [expr {$t_x - 0.3}] 0 [expr {$t_x + 0.3}] 0.6
    }

    # Draw the ground rail with its substrate tap
    trim_array::rect metal1 0 0.9 [expr {$last_slice + 4.4}] 1.5
    trim_array::tap psubdiff psubdiffcont 0.3 0.995 [expr {$last_slice + 4.3}] 1.405

    # Label the ports on the left edge
    trim_array::via 0.4 1.2
    trim_array::pin VSS 0 0.9 0.6 1.5
    trim_array::pin NB 0 2.92 0.6 3.52
    trim_array::via 0.4 $line_y(ITRIMA)
    trim_array::pin ITRIMA 0 [expr {$line_y(ITRIMA) - 0.3}] 0.6 [expr {$line_y(ITRIMA) + 0.3}]
    trim_array::via 0.4 $line_y(ITRIMB)
    trim_array::pin ITRIMB 0 [expr {$line_y(ITRIMB) - 0.3}] 0.6 [expr {$line_y(ITRIMB) + 0.3}]
    trim_array::via 0.5 46.6
    trim_array::pin VDD 0 46.3 0.6 46.9

    select clear
    box 0 0 0 0
}
