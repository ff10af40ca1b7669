# Clamp mirror array

namespace eval clamp {
    # Unit grid, 12 columns by 8 rows
    # Columns 0 and 11 and rows 0 and 7 are dummies. Each active row is
    # point-symmetric to its partner (1 and 6, 2 and 5, 3 and 4) about the
    # array centre, which gives every group its centroid there.
    variable column_x0 3.2
    variable column_pitch 2.9
    variable centre_gap 0.7
    variable row_y {13.4 16.04 18.68 21.32 23.96 26.6 29.24 30.84}
    variable row_units {
        {}
        {D A B D A E D F A D}
        {A D C B D F B D C A}
        {A D F B D Z A D F A}
        {A F D A H D B F D A}
        {A C D B F D B C D A}
        {D A F D E A D B A D}
        {}
    }

    # Unit kinds: name stem, source, drain
    variable unit_kind
    array set unit_kind {
        D {md VSS DN}
        H {mdh UH DN}
        F {mf VSS Y}
        A {mt4_ U4 Y}
        B {mt3_ U3 Y}
        C {mt2_ U2 Y}
        E {mt1_ U1 Y}
        Z {mt0_ U0 Y}
    }

    # Tracks below each active row, as offsets from the row's channel
    # The VSS track lies on the strips themselves.
    variable track_offset
    array set track_offset {VSS 0.0 Y -0.42 U4 -0.84 U3 -1.26 small -1.68}

    # Spines right of the array, one per net, and the DN spine on its left
    variable spine_x
    array set spine_x {VSS 37.8 Y 38.4 U4 39.0 U3 39.6 U2 40.2 U1 40.8 U0 41.4 UH 42.0 DN 1.2}
    variable reach

    # Return the x of a column
    # The right half stands off by the centre gap, which holds a substrate
    # tap so that every unit lies within the latch-up distance of one.
    proc column_x {column} {
        variable column_x0
        variable column_pitch
        variable centre_gap
        set x [expr {$column_x0 + $column * $column_pitch}]
        if {$column > 5} {
            set x [expr {$x + $centre_gap}]
        }
        return $x
    }

    # Return the track offset of a net
    proc track_of {net} {
        variable track_offset
        if {[info exists track_offset($net)]} {
            return $track_offset($net)
        }
        return $track_offset(small)
    }

    # Take a strip at x down to its track, or onto the track under it
    proc strip_to_track {x y net} {
        set track [expr {$y + [track_of $net]}]
        if {$net ne "VSS"} {
            rect metal1 [expr {$x - 0.13}] [expr {$track - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.25}]
        }
        via1 $x $track x
    }

    # Tie a unit's gate pad and both strips up to the line above it
    proc tie_up {x y} {
        foreach side {-1 1} {
            set strip [expr {$x + $side * 1.145}]
            rect metal1 [expr {$strip - 0.115}] [expr {$y + 0.19}] [expr {$strip + 0.115}] [expr {$y + 0.64}]
        }
        rect metal1 [expr {$x - 1.26}] [expr {$y + 0.41}] [expr {$x + 1.26}] [expr {$y + 0.64}]
    }

    # Draw the unit array, its tracks and the DN spine
    proc draw_mirror {} {
        variable reach
        variable column_x0
        variable row_y
        variable row_units
        variable unit_kind
        variable spine_x

        # Count the units of each kind as they are placed
        foreach kind [array names unit_kind] {
            set count($kind) 0
        }

        foreach y $row_y units $row_units row {0 1 2 3 4 5 6 7} {
            # Place the row, dummies at both ends
            if {$units eq {}} {
                set units [lrepeat 10 dummy]
                set dummy_row 1
            } else {
                set dummy_row 0
            }
            set units [list dummy {*}$units dummy]
            foreach unit $units column {0 1 2 3 4 5 6 7 8 9 10 11} {
                set x [column_x $column]
                if {$unit eq "dummy"} {
                    set name xdummy_${row}_$column
                } else {
                    lassign $unit_kind($unit) stem
                    incr count($unit)
                    set name x$stem$count($unit)
                    if {$unit eq "H"} {
                        set name x$stem
                    }
                }
                device $name nfet_01v8 $x $y w 0.5 l 2 nf 1 topc 1 botc 0

                # Wire the strips
                if {$unit eq "dummy"} {
                    tie_up $x $y
                    if {!$dummy_row} {
                        strip_to_track [expr {$x - 1.145}] $y VSS
                        strip_to_track [expr {$x + 1.145}] $y VSS
                    }
                    continue
                }
                lassign $unit_kind($unit) stem source drain
                set used($row,$source) 1
                strip_to_track [expr {$x - 1.145}] $y $source
                if {$drain eq "DN"} {
                    rect metal1 [expr {$x + 1.03}] [expr {$y + 0.19}] [expr {$x + 1.26}] [expr {$y + 0.5}]
                } else {
                    set used($row,$drain) 1
                    strip_to_track [expr {$x + 1.145}] $y $drain
                }
            }

            # Join the gates, VSS on a dummy row and DN on an active one
            if {$dummy_row} {
                rect metal1 [expr {$column_x0 - 1.26}] [expr {$y + 0.41}] [expr {$spine_x(VSS) + 0.13}] [expr {$y + 0.64}]
                continue
            }
            set x_first [column_x 1]
            set x_end [column_x 10]
            rect metal1 [expr {$x_first - 1.26}] [expr {$y + 0.41}] [expr {$x_end + 1.26}] [expr {$y + 0.64}]
            via1 $x_first [expr {$y + 0.525}] x
            rect metal2 [expr {$spine_x(DN) - 0.15}] [expr {$y + 0.395}] $x_first [expr {$y + 0.655}]

            # Run each used track from the first strip to its spine
            foreach net {VSS Y U4 U3 U2 U1 U0 UH} {
                if {![info exists used($row,$net)] && $net ne "VSS"} {
                    continue
                }
                set track [expr {$y + [track_of $net]}]
                rect metal2 [expr {$column_x0 - 1.275}] [expr {$track - 0.13}] [expr {$spine_x($net) + 0.16}] [expr {$track + 0.13}]
                via1 $spine_x($net) $track x
                lappend reach($net) $track
            }
        }
        lappend reach(VSS) [expr {[lindex $row_y 0] + 0.525}] [expr {[lindex $row_y 7] + 0.525}]

        # Draw the substrate tap down the centre gap, tied to each VSS track
        set x [expr {([column_x 5] + [column_x 6]) / 2.0}]
        set low [expr {[lindex $row_y 0] - 0.3}]
        set high [expr {[lindex $row_y 7] + 0.3}]
        rect psubdiff [expr {$x - 0.205}] $low [expr {$x + 0.205}] $high
        rect psubdiffcont [expr {$x - 0.085}] [expr {$low + 0.12}] [expr {$x + 0.085}] [expr {$high - 0.12}]
        rect locali [expr {$x - 0.085}] [expr {$low + 0.04}] [expr {$x + 0.085}] [expr {$high - 0.04}]
        foreach y [lrange $row_y 1 6] {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            via1 $x $y x
        }

        # Tie both dummy rows to the guard ring on the left
        foreach row {0 7} {
            set y [lindex $row_y $row]
            rect metal1 0.5 [expr {$y + 0.41}] $column_x0 [expr {$y + 0.64}]
        }

        # Draw the DN spine on the left
        set low [expr {[lindex $row_y 1] + 0.395}]
        set high [expr {[lindex $row_y 6] + 0.655}]
        rect metal2 [expr {$spine_x(DN) - 0.15}] $low [expr {$spine_x(DN) + 0.15}] $high
    }

    # Draw the spines over every track and line that reaches them
    proc draw_spines {} {
        variable spine_x
        variable reach
        foreach net [array names reach] {
            set low [tcl::mathfunc::min {*}$reach($net)]
            set high [tcl::mathfunc::max {*}$reach($net)]
            rect metal1 [expr {$spine_x($net) - 0.16}] [expr {$low - 0.16}] [expr {$spine_x($net) + 0.16}] [expr {$high + 0.16}]
        }
    }

    # Switch row right of the spines, hysteresis switch first
    variable switch_x0 43.0
    variable switch_pitch 1.6
    variable switch_y 16.2
    variable switch_nets {UH U4 U3 U2 U1 U0}
    variable line_y
    array set line_y {VSS 12.5 U4 12.9 U3 13.3 U2 13.7 U1 14.1 U0 14.5 UH 14.9}
    variable gate_line_y
    array set gate_line_y {U4 17.2 U3 17.6 U2 18.0 U1 18.4 U0 18.8}
    variable on_stack_y 17.1

    proc draw_switches {} {
        variable switch_x0
        variable switch_pitch
        variable switch_y
        variable switch_nets
        variable line_y
        variable gate_line_y
        variable on_stack_y
        variable spine_x
        variable reach
        variable width

        foreach net $switch_nets index {0 1 2 3 4 5} {
            set x [expr {$switch_x0 + $index * $switch_pitch}]
            set name [string map {UH xmwh U xmw} $net]
            device $name nfet_01v8 $x $switch_y w 0.42 l 0.15 nf 1 topc 1 botc 0

            # Take the drain down to its line and the line to its spine
            set drain [expr {$x - 0.22}]
            set y $line_y($net)
            rect metal1 [expr {$drain - 0.13}] [expr {$y - 0.16}] [expr {$drain + 0.13}] [expr {$switch_y + 0.21}]
            via1 $drain $y x
            rect metal2 [expr {$spine_x($net) - 0.16}] [expr {$y - 0.13}] [expr {$drain + 0.16}] [expr {$y + 0.13}]
            via1 $spine_x($net) $y x
            lappend reach($net) $y

            # Take the source over to a rail down to the VSS line
            set rail [expr {$x + 0.8}]
            rect metal1 [expr {$x + 0.105}] [expr {$switch_y - 0.21}] [expr {$rail + 0.13}] [expr {$switch_y + 0.21}]
            rect metal1 [expr {$rail - 0.13}] [expr {$line_y(VSS) - 0.16}] [expr {$rail + 0.13}] [expr {$switch_y + 0.21}]
            via1 $rail $line_y(VSS) x

            # Bring the gate out, TC to the right edge and ON up on met3
            if {$net eq "UH"} {
                set top $on_stack_y
            } else {
                set top $gate_line_y($net)
            }
            rect metal1 [expr {$x - 0.13}] [expr {$switch_y + 0.37}] [expr {$x + 0.13}] [expr {$top + 0.16}]
            via1 $x $top x
            if {$net eq "UH"} {
                via2 $x $top x
                continue
            }
            rect metal2 $x [expr {$top - 0.13}] $width [expr {$top + 0.13}]
        }

        # Run the VSS line from the array spine under the switches
        rect metal2 [expr {$spine_x(VSS) - 0.16}] [expr {$line_y(VSS) - 0.13}] [expr {$rail + 0.16}] [expr {$line_y(VSS) + 0.13}]
        via1 $spine_x(VSS) $line_y(VSS) x
        lappend reach(VSS) $line_y(VSS)
    }

    # Capacitor over the array, plate edges clear of the Y riser
    variable capacitor_x 26.1
    variable capacitor_y 22.2

    proc draw_capacitor {} {
        variable capacitor_x
        variable capacitor_y
        variable row_y
        variable spine_x
        variable reach

        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcy w 20 l 20
        centre_on xcy mimcap $capacitor_x $capacitor_y

        # Drop the bottom plate onto the VSS tracks left of it
        set low [expr {[lindex $row_y 1] - 0.2}]
        set high [expr {[lindex $row_y 6] + 0.2}]
        rect metal3 13.9 $low [expr {$capacitor_x - 10.0}] $high
        foreach y [lrange $row_y 1 6] {
            via2 14.5 $y x
        }

        # Lift Y from its spine to met3 and join the top plate above the cap
        set y [lindex $row_y 6]
        lappend reach(Y) $y
        via1 $spine_x(Y) $y x
        via2 $spine_x(Y) $y x
        set tab 32.95
        set x [expr {$capacitor_x + 9.0}]
        rect metal4 $x [expr {$capacitor_y + 9.0}] [expr {$x + 0.8}] [expr {$tab + 0.25}]
        rect metal4 $x [expr {$tab - 0.25}] [expr {$spine_x(Y) + 0.25}] [expr {$tab + 0.25}]
        via3 $spine_x(Y) $tab
        rect metal3 [expr {$spine_x(Y) - 0.15}] $y [expr {$spine_x(Y) + 0.15}] $tab
    }
}
