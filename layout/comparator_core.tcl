# Comparator core layout

proc draw_comparator_core {} {

    # Define the drawing helpers, kept local to this proc
    set paint_rect {{layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set place_via {{x y} {
        foreach {layer half} {metal1 0.16 metal2 0.16 via1 0.13} {
            box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
                [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
            paint $layer
        }
    }}
    set place_label {{name x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint metal2
        label $name c metal2
    }}
    # The generator puts a device's bounding box corner at the cursor box,
    # so move it by the known margins to put its gate centre at x, y.
    set place_device {{name device width length x y} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name \
            w $width l $length nf 1 guard 0 botc 0
        if {[string match pfet* $device]} {
            set side [expr {$length / 2.0 + 0.47}]
            set below [expr {$width / 2.0 + 0.31}]
        } else {
            set side [expr {$length / 2.0 + 0.29}]
            set below [expr {$width / 2.0 + 0.13}]
        }
        select cell $name
        move to [format %.3fum [expr {$x - $side}]] [format %.3fum [expr {$y - $below}]]
        select clear
    }}
    set place_tap {{diffusion contact x1 y1 x2 y2} {
        set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $diffusion
        if {$horizontal} {
            set middle [expr {($y1 + $y2) / 2.0}]
            set cut [list [expr {$x1 + 0.12}] [expr {$middle - 0.085}] \
                [expr {$x2 - 0.12}] [expr {$middle + 0.085}]]
            set local [list -0.08 0 0.08 0]
            set metal [list 0.1 0 -0.1 0]
        } else {
            set middle [expr {($x1 + $x2) / 2.0}]
            set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.12}] \
                [expr {$middle + 0.085}] [expr {$y2 - 0.12}]]
            set local [list 0 -0.08 0 0.08]
            set metal [list 0 0.1 0 -0.1]
        }
        foreach {layer offsets} [list $contact {0 0 0 0} locali $local mcon $metal] {
            set corners {}
            foreach value $cut offset $offsets {
                lappend corners [format %.3fum [expr {$value + $offset}]]
            }
            box {*}$corners
            paint $layer
        }
    }}

    # Open the cell and clear anything left from an earlier call
    if {[cellname list exists as_core] eq "0"} {
        cellname create as_core
    }
    load as_core
    select top cell
    select area
    delete
    box 0 0 0 0

    # Set the cell edges and the vertical tracks on the right
    set right_edge 52.0
    set top_edge 54.4
    set right_track(PB) 48.55
    set right_track(X) 49.21
    set right_track(Y) 49.87
    set right_track(ITRIMA) 50.53
    set right_track(ITRIMB) 51.19

    # Set the track heights of the input pair
    set track(INN) 0.3
    set track(INP) 1.3
    set track(N6) 2.3
    set track(N5) 2.96
    set track(ITRIMB) 8.5
    set track(ITRIMA) 9.5
    set vss_bottom 10.3
    set vss_top 10.9

    # Place the input pair row, common centroid for both pairs
    # Every unit is a 4/4 half with the drain on its left strip. Each row
    # lists the device, gate, drain and source.
    set row_y 5.5
    set row_units {
        dummy VSS VSS VSS
        MN3 ITRIMA ITRIMA INN
        MN4 ITRIMB ITRIMB INN
        MN4 ITRIMB ITRIMB INN
        MN3 ITRIMA ITRIMA INN
        MN5 ITRIMA N5 INP
        MN6 ITRIMB N6 INN
        MN6 ITRIMB N6 INN
        MN5 ITRIMA N5 INP
        dummy VSS VSS VSS
    }
    set index 0
    foreach {device gate drain source} $row_units {
        set x [expr {3.0 + 5.0 * $index}]
        set row_x($index) $x
        apply $place_device ${device}_pair$index nfet_01v8 4 4 $x $row_y
        set left [expr {$x - 2.145}]
        set right [expr {$x + 2.145}]

        # Extend both strips down across the bottom tracks
        foreach strip [list $left $right] {
            apply $paint_rect metal1 [expr {$strip - 0.115}] 0 [expr {$strip + 0.115}] [expr {$row_y - 2}]
        }

        # Tie the drain and source
        if {$drain eq $gate} {
            apply $paint_rect metal1 [expr {$x - 2.26}] [expr {$row_y + 1.7}] [expr {$x - 1.7}] [expr {$row_y + 2.39}]
        } else {
            apply $place_via $left $track($drain)
        }
        if {$source eq "VSS"} {
            apply $paint_rect metal1 [expr {$x + 1.7}] [expr {$row_y + 1.7}] [expr {$x + 2.26}] [expr {$row_y + 2.39}]
        } else {
            apply $place_via $right $track($source)
        }

        # Run the gate stub up to its track
        if {$gate eq "VSS"} {
            apply $paint_rect metal1 [expr {$x - 0.15}] [expr {$row_y + 2.16}] [expr {$x + 0.15}] $vss_bottom
        } else {
            apply $paint_rect metal1 [expr {$x - 0.15}] [expr {$row_y + 2.16}] [expr {$x + 0.15}] 9.66
            apply $place_via $x $track($gate)
        }
        incr index
    }

    # Draw the Kelvin inputs, equal in length and width
    apply $paint_rect metal2 0 0 45.4 0.6
    apply $paint_rect metal2 0 1.0 45.4 1.6

    # Draw the pair drains and their risers to the cascodes
    set n5_riser 50.9
    set n6_riser 51.6
    apply $paint_rect metal2 [expr {$row_x(5) - 2.305}] 2.8 [expr {$n5_riser + 0.16}] 3.12
    apply $paint_rect metal2 [expr {$row_x(6) - 2.305}] 2.14 [expr {$n6_riser + 0.16}] 2.46
    apply $place_via $n5_riser $track(N5)
    apply $place_via $n6_riser $track(N6)
    apply $paint_rect metal1 [expr {$n5_riser - 0.15}] 2.8 [expr {$n5_riser + 0.15}] 12.16
    apply $paint_rect metal1 [expr {$n6_riser - 0.15}] 2.14 [expr {$n6_riser + 0.15}] 12.86

    # Draw the trim current tracks above the row
    apply $paint_rect metal2 [expr {$row_x(2) - 0.16}] 8.34 $right_edge 8.66
    apply $paint_rect metal2 [expr {$row_x(1) - 0.16}] 9.34 [expr {$right_track(ITRIMA) + 0.16}] 9.66

    # Draw the ground rail with its substrate tap
    apply $paint_rect metal1 0 $vss_bottom 50.4 $vss_top
    apply $place_tap psubdiff psubdiffcont 0.5 10.395 50.2 10.805

    # Place the bias resistor stack and the cascode bias diode
    # MR6 takes ground on its right strip, and the chain then alternates
    # sides up to MR1, whose right strip is SR.
    set stack_x 12.5
    set index 0
    foreach device {MR6 MR5 MR4 MR3 MR2 MR1 MNC} {
        set y [expr {11.8 + 1.3 * $index}]
        set stack_y($index) $y
        apply $place_device $device nfet_01v8 0.5 20 $stack_x $y
        if {$device ne "MNC"} {
            apply $place_via $stack_x [expr {$y + 0.525}]
        }
        incr index
    }

    # Join the resistor stack as a serpentine
    foreach {first second x1 x2 bar} {0 1 1.4 2.47 1.4 2 3 1.4 2.47 1.4 4 5 1.4 2.47 1.4
                                      1 2 22.53 23.6 23.3 3 4 22.53 23.6 23.3} {
        foreach unit [list $first $second] {
            apply $paint_rect metal1 $x1 [expr {$stack_y($unit) - 0.25}] $x2 [expr {$stack_y($unit) + 0.25}]
        }
        apply $paint_rect metal1 $bar [expr {$stack_y($first) - 0.25}] [expr {$bar + 0.3}] [expr {$stack_y($second) + 0.25}]
    }

    # Tie the stack ends to ground
    apply $paint_rect metal1 22.53 [expr {$stack_y(0) - 0.25}] 23.6 [expr {$stack_y(0) + 0.25}]
    apply $paint_rect metal1 23.3 $vss_bottom 23.6 [expr {$stack_y(0) + 0.25}]
    apply $paint_rect metal1 0.5 [expr {$stack_y(6) - 0.25}] 2.47 [expr {$stack_y(6) + 0.25}]
    apply $paint_rect metal1 0.5 $vss_bottom 0.8 [expr {$stack_y(6) + 0.25}]

    # Connect the cascode bias diode
    set corridor(VC) 23.45
    set corridor(SU) 24.25
    set corridor(NB) 25.05
    set corridor(PB) 25.85
    apply $paint_rect metal1 22.2 [expr {$stack_y(6) - 0.05}] 22.76 [expr {$stack_y(6) + 0.64}]
    apply $paint_rect metal1 22.53 [expr {$stack_y(6) - 0.16}] $corridor(VC) [expr {$stack_y(6) + 0.16}]
    apply $place_via $corridor(VC) $stack_y(6)

    # Place the mirror reference in a 3 x 3 grid with MN1 in the centre
    # The left strips carry SR and the right strips PB, except on MN1.
    set grid_x {27.0 32.3 37.6}
    set grid_y {12.6 14.6 16.6}
    set sr_y $stack_y(5)
    foreach column {0 1 2} {
        foreach row {0 1 2} {
            set x [lindex $grid_x $column]
            set y [lindex $grid_y $row]
            if {$column == 1 && $row == 1} {
                apply $place_device MN1 nfet_01v8 1 4 $x $y
            } else {
                apply $place_device MN2_grid$column$row nfet_01v8 1 4 $x $y
                apply $place_via [expr {$x - 2.145}] $y
                apply $place_via [expr {$x + 2.145}] $y
            }
            apply $place_via $x [expr {$y + 0.775}]
        }
    }

    # Tie MN1 as a diode and take its source down to ground
    set x [lindex $grid_x 1]
    set y [lindex $grid_y 1]
    apply $paint_rect metal1 [expr {$x - 2.26}] [expr {$y + 0.2}] [expr {$x - 1.7}] [expr {$y + 0.89}]
    apply $paint_rect metal1 [expr {$x + 2.03}] [expr {$y - 0.3}] 35.1 [expr {$y + 0.3}]
    apply $paint_rect metal1 34.8 $vss_bottom 35.1 [expr {$y + 0.3}]

    # Collect the grid onto its vertical lines
    set bottom [expr {[lindex $grid_y 0] - 0.16}]
    foreach x $grid_x {
        apply $paint_rect metal2 [expr {$x - 2.305}] $bottom [expr {$x - 1.985}] [expr {$sr_y + 0.16}]
        apply $paint_rect metal2 [expr {$x + 1.985}] $bottom [expr {$x + 2.305}] 22.94
        apply $paint_rect metal2 [expr {$x - 0.16}] [expr {$bottom + 0.775}] [expr {$x + 0.16}] 22.28
        apply $place_via [expr {$x - 2.145}] $sr_y
        apply $place_via [expr {$x + 2.145}] 22.78
        apply $place_via $x 22.12
    }

    # Draw the SR bus from MR1 to the grid
    apply $paint_rect metal1 22.53 [expr {$sr_y - 0.16}] [expr {[lindex $grid_x 2] - 1.985}] [expr {$sr_y + 0.16}]

    # Draw the bias channel between the stack and the pfets
    apply $paint_rect metal1 [expr {$corridor(VC) - 0.16}] 20.64 46.6 20.96
    apply $paint_rect metal1 [expr {$corridor(SU) - 0.16}] 21.3 45.06 21.62
    apply $paint_rect metal1 [expr {$corridor(NB) - 0.16}] 21.96 42.16 22.28
    apply $paint_rect metal1 [expr {$corridor(PB) - 0.16}] 22.62 48.71 22.94
    foreach {net y} {VC 20.8 SU 21.46 NB 22.12 PB 22.78} {
        apply $place_via $corridor($net) $y
    }

    # Place the start-up pull-down and its kick device
    apply $place_device MNS3 nfet_01v8 1 4 43.0 13.0
    apply $place_device MNS1 nfet_01v8_lvt 1 0.5 44.9 16.5

    # Wire the start-up leg
    apply $paint_rect metal1 45.03 $vss_bottom 45.26 12.5
    apply $paint_rect metal1 45.18 13.3 45.41 16.0
    apply $paint_rect metal1 43.74 16.34 44.62 16.66
    apply $paint_rect metal1 44.74 17.16 45.06 17.71
    apply $paint_rect metal2 40.695 12.84 41.015 21.62
    apply $paint_rect metal2 41.84 13.615 42.16 22.28
    apply $paint_rect metal2 43.74 16.34 44.06 22.94
    apply $paint_rect metal2 44.74 17.39 45.06 21.62
    foreach {x y} {40.855 13.0 40.855 21.46 42.0 13.775 42.0 22.12
                   43.9 16.5 43.9 22.78 44.9 17.55 44.9 21.46} {
        apply $place_via $x $y
    }

    # Place the cascodes side by side
    apply $place_device MN5C nfet_01v8 2 1 47.6 14.5
    apply $place_device MN6C nfet_01v8 2 1 49.6 14.5

    # Wire the cascode sources to the pair drains
    apply $paint_rect metal1 48.13 11.84 48.36 13.5
    apply $paint_rect metal1 48.13 11.84 [expr {$n5_riser + 0.15}] 12.16
    apply $paint_rect metal1 50.13 12.54 50.36 13.5
    apply $paint_rect metal1 50.13 12.54 [expr {$n6_riser + 0.15}] 12.86

    # Wire the cascode gates to VC
    apply $paint_rect metal1 46.3 15.66 50.08 15.89
    apply $paint_rect metal1 46.3 15.66 46.6 20.96

    # Set the pfet rows
    set pfet_y {}
    for {set row 0} {$row < 10} {incr row} {
        lappend pfet_y [expr {25.5 + 2.9 * $row}]
    }

    # Drop X and Y to the cascode drains
    apply $paint_rect metal2 46.795 16.84 [expr {$right_track(X) + 0.16}] 17.16
    apply $paint_rect metal2 46.795 14.34 47.115 17.16
    apply $paint_rect metal2 48.795 16.14 [expr {$right_track(Y) + 0.16}] 16.46
    apply $paint_rect metal2 48.795 14.34 49.115 16.46
    apply $place_via 46.955 14.5
    apply $place_via 48.955 14.5

    # Place the load mirror and trim mirrors, interdigitated
    # Sources sit on the left strips and drains on the right.
    set column_a 37.7
    set column_units {dummy VDD VDD MP7 X X MP8 X Y MPA PB ITRIMA MPB PB ITRIMB
                      MPB PB ITRIMB MPA PB ITRIMA MP8 X Y MP7 X X dummy VDD VDD}
    set row 0
    foreach {device gate drain} $column_units {
        set y [lindex $pfet_y $row]
        apply $place_device ${device}_load$row pfet_01v8_lvt 2 20 $column_a $y
        apply $paint_rect metal1 27.05 [expr {$y - 0.16}] 27.67 [expr {$y + 0.16}]
        if {$device eq "dummy"} {
            apply $paint_rect metal1 27.44 [expr {$y + 0.7}] 28.0 [expr {$y + 1.435}]
            apply $paint_rect metal1 27.44 [expr {$y - 0.16}] 47.96 [expr {$y + 0.16}]
        } else {
            apply $paint_rect metal1 47.73 [expr {$y - 0.16}] [expr {$right_track($drain) + 0.16}] [expr {$y + 0.16}]
            apply $place_via $right_track($drain) $y
            apply $paint_rect metal1 47.68 [expr {$y + 1.205}] [expr {$right_track($gate) + 0.16}] [expr {$y + 1.435}]
            apply $place_via $right_track($gate) [expr {$y + 1.32}]
        }
        incr row
    }

    # Draw the right tracks
    apply $paint_rect metal2 [expr {$right_track(PB) - 0.16}] 22.62 [expr {$right_track(PB) + 0.16}] [expr {[lindex $pfet_y 6] + 1.48}]
    apply $paint_rect metal2 [expr {$right_track(X) - 0.16}] 16.84 [expr {$right_track(X) + 0.16}] [expr {[lindex $pfet_y 8] + 1.48}]
    apply $paint_rect metal2 [expr {$right_track(Y) - 0.16}] 16.14 [expr {$right_track(Y) + 0.16}] $top_edge
    foreach {net bottom row} {ITRIMA 9.34 6 ITRIMB 8.34 5} {
        apply $paint_rect metal2 [expr {$right_track($net) - 0.16}] $bottom [expr {$right_track($net) + 0.16}] [expr {[lindex $pfet_y $row] + 0.16}]
    }
    apply $place_via $right_track(PB) 22.78

    # Place the bias pfets, common centroid with dummies at the ends
    # Sources sit on the left strips and drains on the right.
    set column_b 12.5
    set column_units {dummy VDD MP1 PB MP2 NB MP3 VC MP3 VC MP2 NB MP1 PB dummy VDD}
    set row 0
    foreach {device drain} $column_units {
        set y [lindex $pfet_y $row]
        apply $place_device ${device}_bias$row pfet_01v8_lvt 2 20 $column_b $y
        apply $paint_rect metal1 1.2 [expr {$y - 0.16}] 2.47 [expr {$y + 0.16}]
        if {$device eq "dummy"} {
            apply $paint_rect metal1 2.24 [expr {$y + 0.7}] 2.8 [expr {$y + 1.435}]
            apply $paint_rect metal1 2.24 [expr {$y - 0.16}] 22.76 [expr {$y + 0.16}]
        } else {
            apply $paint_rect metal1 22.53 [expr {$y - 0.16}] [expr {$corridor($drain) + 0.16}] [expr {$y + 0.16}]
            apply $place_via $corridor($drain) $y
            apply $paint_rect metal1 22.48 [expr {$y + 1.205}] [expr {$corridor(PB) + 0.16}] [expr {$y + 1.435}]
            apply $place_via $corridor(PB) [expr {$y + 1.32}]
        }
        incr row
    }

    # Place the start-up pull-up
    set y [lindex $pfet_y 8]
    apply $place_device MPS pfet_01v8_lvt 1 0.5 4.0 $y
    apply $paint_rect metal1 1.2 [expr {$y - 0.16}] 3.72 [expr {$y + 0.16}]
    apply $paint_rect metal1 3.49 [expr {$y + 0.2}] 4.05 [expr {$y + 0.935}]
    apply $paint_rect metal1 4.28 [expr {$y - 0.16}] [expr {$corridor(SU) + 0.16}] [expr {$y + 0.16}]
    apply $place_via $corridor(SU) $y

    # Draw the corridor tracks
    apply $paint_rect metal2 [expr {$corridor(VC) - 0.16}] [expr {$stack_y(6) - 0.16}] [expr {$corridor(VC) + 0.16}] [expr {[lindex $pfet_y 4] + 0.16}]
    foreach {net bottom} {SU 21.3 NB 21.96 PB 22.62} {
        apply $paint_rect metal2 [expr {$corridor($net) - 0.16}] $bottom [expr {$corridor($net) + 0.16}] $top_edge
    }

    # Draw the supply rails with their well taps
    # Taps run along the bottom and top as well, to keep every pfet of
    # the right column within the latch-up distance of a tap.
    set rail_top [expr {$top_edge - 0.2}]
    apply $paint_rect metal1 0.4 23.5 1.2 $rail_top
    apply $paint_rect metal1 26.45 23.5 27.05 $rail_top
    apply $paint_rect metal1 0.4 23.5 48.0 24.1
    apply $paint_rect metal1 0.4 [expr {$rail_top - 0.6}] 48.0 $rail_top
    apply $place_tap nsubdiff nsubdiffcont 0.595 24.6 1.005 [expr {$rail_top - 1.2}]
    apply $place_tap nsubdiff nsubdiffcont 26.545 24.6 26.955 [expr {$rail_top - 1.2}]
    apply $place_tap nsubdiff nsubdiffcont 0.595 23.595 47.9 24.005
    apply $place_tap nsubdiff nsubdiffcont 0.595 [expr {$rail_top - 0.505}] 47.9 [expr {$rail_top - 0.095}]
    apply $paint_rect nwell 0 23.2 48.4 $top_edge

    # Run the resistor gate line up to the supply
    apply $paint_rect metal2 [expr {$stack_x - 0.16}] [expr {$stack_y(0) + 0.365}] [expr {$stack_x + 0.16}] $top_edge
    apply $place_via $stack_x [expr {$rail_top - 0.3}]

    # Label the ports on metal2 at the boundary
    apply $place_via 0.3 10.6
    apply $place_label VSS 0 10.3 0.6 10.9
    apply $place_label INN 0 0 0.6 0.6
    apply $place_label INP 0 1.0 0.6 1.6
    set pad_bottom [expr {$top_edge - 0.6}]
    foreach {net x} [list VDD $stack_x SU $corridor(SU) NB $corridor(NB) PB $corridor(PB) Y $right_track(Y)] {
        apply $place_label $net [expr {$x - 0.3}] $pad_bottom [expr {$x + 0.3}] $top_edge
    }
    set y [lindex $pfet_y 6]
    apply $paint_rect metal2 [expr {$right_track(ITRIMA) - 0.16}] [expr {$y - 0.16}] $right_edge [expr {$y + 0.16}]
    apply $place_label ITRIMA [expr {$right_edge - 0.6}] [expr {$y - 0.3}] $right_edge [expr {$y + 0.3}]
    apply $place_label ITRIMB [expr {$right_track(ITRIMB) + 0.16}] 8.2 $right_edge 8.8

    # Leave as_core loaded with an empty selection
    select clear
    box 0 0 0 0
}
