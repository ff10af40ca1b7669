# Clamp reference

namespace eval clamp {
    # Thick-oxide diode MR and MG3 side by side, gates up on the REF bar
    # Even strips of both are sources and run down to the guard ring, odd
    # strips of MR are its drain and join the bar.
    variable thick_y 6.8
    variable thick_x
    array set thick_x {xmr 23.2 xmg3 49.83}
    variable thick_fingers
    array set thick_fingers {xmr 10 xmg3 2}
    variable finger_pitch 4.29
    variable bar_y {11.96 12.19}

    # Native chain, MN1 on the left, drains on the left strips
    variable native_x0 44.0
    variable native_pitch 1.4
    variable native_y 21.6

    # Draw MR and MG3, return the x of PY and of the REF riser
    proc draw_thick {} {
        variable native_x0
        variable native_pitch
        variable thick_y
        variable thick_x
        variable thick_fingers
        variable finger_pitch
        variable bar_y

        # Place both devices and wire their strips
        foreach name {xmr xmg3} {
            set fingers $thick_fingers($name)
            device $name nfet_g5v0d10v5 $thick_x($name) $thick_y w 10 l 4 nf $fingers topc 1 botc 0
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set x [expr {$thick_x($name) + ($strip - $fingers / 2.0) * $finger_pitch}]
                if {$strip % 2 == 0} {
                    rect metal1 [expr {$x - 0.115}] 0.45 [expr {$x + 0.115}] [expr {$thick_y - 4.9}]
                } elseif {$name eq "xmr"} {
                    rect metal1 [expr {$x - 0.115}] [expr {$thick_y + 4.9}] [expr {$x + 0.115}] [lindex $bar_y 1]
                } else {
                    # Lift PY to met3 from the middle of its strip
                    set py_x $x
                    via1 $x $thick_y
                    via2 $x $thick_y
                }
            }
        }

        # Run the REF bar over both devices and on to the natives' riser
        set first [expr {$thick_x(xmr) - 5 * $finger_pitch + 0.165}]
        set riser [expr {$native_x0 + 7 * $native_pitch + 0.395}]
        rect metal1 $first [lindex $bar_y 0] [expr {$riser + 0.16}] [lindex $bar_y 1]
        set y [expr {([lindex $bar_y 0] + [lindex $bar_y 1]) / 2.0}]
        via1 $riser $y x
        via2 $riser $y x
        return [list $py_x $riser]
    }

    # Draw the native chain and drop REF to the bar
    proc draw_natives {riser} {
        variable native_x0
        variable native_pitch
        variable native_y
        variable bar_y
        variable width

        # Place the chain and join each source to the next drain
        for {set index 0} {$index < 8} {incr index} {
            set x [expr {$native_x0 + $index * $native_pitch}]
            device xmn[expr {$index + 1}] nfet_03v3_nvt $x $native_y w 4 l 0.5 nf 1 topc 1 botc 0
            if {$index < 7} {
                rect metal1 [expr {$x + 0.28}] [expr {$native_y - 0.5}] \
                    [expr {$x + $native_pitch - 0.28}] [expr {$native_y + 0.5}]
            }
        }

        # Tie the gates to the guard ring on the right
        rect metal1 [expr {$native_x0 - 0.23}] [expr {$native_y + 2.16}] [expr {$width - 0.5}] [expr {$native_y + 2.39}]

        # Tap the substrate above the chain, which also covers the right
        # edge of the mirror array
        tap psubdiff psubdiffcont [expr {$native_x0 - 1.4}] [expr {$native_y + 4.4}] [expr {$width - 0.5}] [expr {$native_y + 4.81}]

        # Drop REF from the last source to the bar
        via1 $riser $native_y
        via2 $riser $native_y
        set y [expr {([lindex $bar_y 0] + [lindex $bar_y 1]) / 2.0}]
        rect metal3 [expr {$riser - 0.15}] $y [expr {$riser + 0.15}] $native_y
    }

    # Divider row, MS1 on the left, each unit in its own well over its tap
    # The source is the left strip and the drain, joined to the gate, the
    # right one.
    variable divider_x0 5.97
    variable divider_pitch 10.21
    variable divider_y 34.7

    proc draw_divider {} {
        variable divider_x0
        variable divider_pitch
        variable divider_y
        variable width
        set y $divider_y

        # Place the row
        for {set index 0} {$index < 5} {incr index} {
            set x [expr {$divider_x0 + $index * $divider_pitch}]
            device xms[expr {$index + 1}] pfet_01v8_lvt $x $y w 4 l 8 nf 1 topc 1 botc 0

            # Tie the well to the source through a tap under the device
            tap nsubdiff nsubdiffcont [expr {$x - 4.29}] [expr {$y - 2.85}] [expr {$x + 4.29}] [expr {$y - 2.44}]
            rect nwell [expr {$x - 4.47}] [expr {$y - 3.03}] [expr {$x + 4.47}] [expr {$y + 2.5}]
            rect metal1 [expr {$x - 4.26}] [expr {$y - 2.6}] [expr {$x - 4.03}] [expr {$y - 1.9}]

            # Join the drain to the gate and to the next source
            rect metal1 [expr {$x + 3.9}] [expr {$y + 1.9}] [expr {$x + 4.26}] [expr {$y + 2.435}]
            if {$index < 4} {
                set next [expr {$x + $divider_pitch}]
                rect metal1 [expr {$x + 4.03}] [expr {$y - 0.3}] [expr {$next - 4.03}] [expr {$y + 0.3}]
            } else {
                rect metal1 [expr {$x + 4.03}] [expr {$y - 0.3}] [expr {$width - 0.5}] [expr {$y + 0.3}]
            }
        }

        # Return the x of VDDC, S2 and TAP
        set vddc [expr {$divider_x0 - 4.145}]
        set s2 [expr {$divider_x0 + 2.5 * $divider_pitch}]
        set tap [expr {$divider_x0 + 3.5 * $divider_pitch}]
        return [list $vddc $s2 $tap]
    }

    # Input pair, dummy MPA MPB MPB MPA dummy in one TAIL well
    # Sources are the outer strips of each half, so the MPB drains stand side
    # by side in the middle and the MPA drains one unit out, symmetric about it.
    variable pair_x 19.45
    variable pair_y 41.0
    variable pair_pitch 4.9

    proc draw_pair {tap_x} {
        variable row_y
        variable pair_x
        variable pair_y
        variable pair_pitch
        variable spine_x
        set y $pair_y

        # Place the row
        set units {xdummy_pair1 xmpa_1 xmpb_1 xmpb_2 xmpa_2 xdummy_pair2}
        foreach name $units index {0 1 2 3 4 5} {
            set x [expr {$pair_x + ($index - 2.5) * $pair_pitch}]
            device $name pfet_01v8_lvt $x $y w 4 l 4 nf 1 topc 0 botc 1

            # Take the sources up to the tap
            set sides [dict get {0 {-1 1} 1 -1 2 -1 3 1 4 1 5 {-1 1}} $index]
            foreach side $sides {
                set strip [expr {$x + $side * 2.145}]
                rect metal1 [expr {$strip - 0.115}] [expr {$y + 1.9}] [expr {$strip + 0.115}] [expr {$y + 2.6}]
            }
        }

        # Tie the dummy gates to their outer strips
        set outer [expr {2.5 * $pair_pitch}]
        rect metal1 [expr {$pair_x - $outer - 2.26}] [expr {$y - 2.435}] [expr {$pair_x - $outer - 1.9}] [expr {$y - 1.9}]
        rect metal1 [expr {$pair_x + $outer + 1.9}] [expr {$y - 2.435}] [expr {$pair_x + $outer + 2.26}] [expr {$y - 1.9}]

        # Draw the well and its tap above the row
        set reach [expr {$outer + 2.47}]
        rect nwell [expr {$pair_x - $reach}] [expr {$y - 2.5}] [expr {$pair_x + $reach}] [expr {$y + 2.99}]
        tap nsubdiff nsubdiffcont [expr {$pair_x - $outer - 2.29}] [expr {$y + 2.4}] [expr {$pair_x + $outer + 2.29}] [expr {$y + 2.81}]

        # Join the MPA drains (DN) above the middle and the MPB drains (Y)
        # below it, each on a met2 run of its own, DN to its spine and Y to
        # its riser
        set outer [expr {1.5 * $pair_pitch - 2.145}]
        set inner [expr {0.5 * $pair_pitch - 2.145}]
        foreach side {-1 1} {
            via1 [expr {$pair_x + $side * $outer}] [expr {$y + 1.0}]
            via1 [expr {$pair_x + $side * $inner}] [expr {$y - 1.0}]
        }
        rect metal2 [expr {$spine_x(DN) - 0.15}] [expr {$y + 0.87}] [expr {$pair_x + $outer + 0.13}] [expr {$y + 1.13}]
        rect metal2 [expr {$spine_x(DN) - 0.15}] [lindex $row_y 6] [expr {$spine_x(DN) + 0.15}] [expr {$y + 1.13}]
        rect metal2 [expr {$pair_x - $inner - 0.13}] [expr {$y - 1.13}] [expr {$spine_x(Y) + 0.185}] [expr {$y - 0.87}]
        via2 $spine_x(Y) [expr {$y - 1.0}] x

        # Join the MPB gates and drop REF to its met3 run
        rect metal1 [expr {$pair_x - 0.5}] [expr {$y - 2.435}] [expr {$pair_x + 0.5}] [expr {$y - 2.205}]
        via1 $pair_x [expr {$y - 2.32}] x
        set run [expr {$y - 3.5}]
        rect metal2 [expr {$pair_x - 0.13}] $run [expr {$pair_x + 0.13}] [expr {$y - 2.32}]
        via2 $pair_x $run x

        # Join the MPA gates under the row and run TAP over to the divider
        set gate [expr {1.5 * $pair_pitch}]
        set line [expr {$y - 3.0}]
        foreach x [list [expr {$pair_x - $gate}] [expr {$pair_x + $gate}]] {
            rect metal1 [expr {$x - 0.13}] [expr {$line - 0.115}] [expr {$x + 0.13}] [expr {$y - 2.205}]
        }
        rect metal1 [expr {$pair_x - $gate - 0.13}] [expr {$line - 0.115}] [expr {$tap_x + 0.13}] [expr {$line + 0.115}]
        return $run
    }
}
