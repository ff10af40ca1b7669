# Phase generator layout

namespace eval phase_gen {
    # Cell outline
    # Half 1 (VIN to P1B) lies left of the centre line and half 2 mirrors
    # it. Distances in a half are given as u, measured outward from the
    # centre line.
    variable centre 76.44
    variable width [expr {2 * $centre}]
    variable height 27.0
    variable side 1
    variable half 1

    # Capacitor row and device rows
    variable cap_y 6.92
    variable nfet_base 13.225
    variable pfet_top 21.225

    # Channel levels above the nfet base
    # Level 0 drops D to its capacitor, levels 1 and 2 carry the met2
    # tracks, and the met2 legs to the met3 runs leave from level 3.
    variable level {1.6 2.5 3.2 3.9}

    # met3 runs above the pfet row
    variable run
    array set run {pu 21.825 d 22.525 ds 23.225 p1b 23.925 p2b 24.625}

    # Device columns: u of the centre, model, length, width
    variable column
    array set column {
        mno {29.1 nfet_01v8 0.15 1}
        mpo {29.1 pfet_01v8 0.15 2}
        mnc {27.095 nfet_01v8 1 0.42}
        mpc {27.095 pfet_01v8 1 0.42}
        mnd {25.09 nfet_01v8 0.15 0.42}
        mpd {25.09 pfet_01v8 0.15 1}
        mna10 {23.51 nfet_01v8 0.15 0.42}
        mpa10 {23.51 pfet_01v8 0.15 0.42}
        mna {21.755 nfet_01v8 0.5 0.42}
        mpa {21.755 pfet_01v8 0.5 0.42}
        mnb {19.825 nfet_01v8 0.5 0.42}
        mpb {19.825 pfet_01v8 0.5 0.42}
        mni {14.145 nfet_01v8 8 0.42}
        mnj {4.715 nfet_01v8 8 0.42}
        mpi {17.145 pfet_01v8_lvt 2 4}
    }

    # Snake resistors: strips, strip length, bottom y and u of the centre
    # RE fills the row above the capacitor beside the devices, and RD stands
    # outside RE and the capacitor over most of the cell's height. RD keeps
    # 0.3 um from RE so that their implants merge with no notch between them.
    # An even number of strips puts both ends of a snake at the top, and the
    # two tops are level.
    # Magic extracts n strips of length l as n (l + 0.13) - 4.29 um, so RE
    # extracts as 472.1 um and RD as 330.0 um against the schematic's 472 um
    # and 330 um. Keep l on the 10 nm grid, because 11.785 for RE extracts as
    # 475.8 um.
    variable resistor
    array set resistor {
        re {40 11.78 13.6 47.335}
        rd {14 23.75 1.63 69.565}
    }

    proc um {value} {
        return [format %.3fum $value]
    }

    # Paint one rectangle in microns
    proc rect {layer x1 y1 x2 y2} {
        box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    # Convert u of the current half to x
    proc x {u} {
        variable centre
        variable side
        return [expr {$centre - $side * $u}]
    }

    # Paint a rectangle given in u of the current half
    proc local {layer u1 y1 u2 y2} {
        rect $layer [x $u1] $y1 [x $u2] $y2
    }

    # Paint a via1 with its met1 and met2 pads on x y
    proc via1 {x y} {
        foreach metal {metal1 metal2} {
            rect $metal [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # Paint a via2 with its met2 and met3 pads on x y
    # Magic writes no via2 cut for a contact under 0.28 um.
    proc via2 {x y} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.185}] [expr {$x + 0.165}] [expr {$y + 0.185}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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

    # Label a rectangle on the boundary as a port of the cell
    proc pin {name index layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }

    # Generate one device and put its origin on x y
    proc place {model name x y args} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
        units internal
        set bound [cellname list property [instance list celldef $name] FIXED_BBOX]
        units microns
        select cell $name
        set here [box values]
        move to [um [expr {[lindex $here 0] + $x + [lindex $bound 0] * 0.005}]] \
            [um [expr {[lindex $here 1] + $y + [lindex $bound 1] * 0.005}]]
        select clear
    }

    # Place one device of a column in the current half
    # nfets stand on the nfet base with their gates up and their ring's
    # lower side on met1, pfets hang from the pfet top with their gates down
    # and their ring's upper side on met1. Neighbours share a ring side, so
    # the sides carry no contacts, which would clash where the two rings
    # differ in height.
    proc device {name} {
        variable column
        variable half
        variable nfet_base
        variable pfet_top
        lassign $column($name) u model length finger
        set half_height [expr {$finger / 2.0 + ($model eq "nfet_01v8" ? 0.63 : 0.655)}]
        if {[string match nfet* $model]} {
            set y [expr {$nfet_base + $half_height}]
            set options {topc 1 botc 0 viagb 100 rlcov 0}
        } else {
            set y [expr {$pfet_top - $half_height}]
            set options {topc 0 botc 1 viagt 100 rlcov 0}
        }
        place $model x$name$half [x $u] $y w $finger l $length {*}$options
    }

    # Terminal geometry of a column device
    # pad returns the u of a source or drain pad (direction 1 outward, -1
    # inward) and the y span of the pads; gate returns the y span of the
    # gate pad.
    proc pad {name direction} {
        variable column
        variable nfet_base
        variable pfet_top
        lassign $column($name) u model length finger
        set offset [expr {$length / 2.0 + 0.145}]
        if {[string match mn* $name]} {
            set span [list [expr {$nfet_base + 0.475}] [expr {$nfet_base + 0.475 + $finger}]]
        } else {
            set span [list [expr {$pfet_top - 0.475 - $finger}] [expr {$pfet_top - 0.475}]]
        }
        return [list [expr {$u + $direction * $offset}] {*}$span]
    }

    proc gate {name} {
        variable column
        lassign $column($name) u model length finger
        lassign [pad $name 1] pad_u bottom top
        if {[string match mn* $name]} {
            return [list [expr {$top + 0.16}] [expr {$top + 0.39}]]
        }
        return [list [expr {$bottom - 0.435}] [expr {$bottom - 0.205}]]
    }

    # Draw a 0.14 um met1 link at u between two heights
    proc link {u y1 y2} {
        local metal1 [expr {$u - 0.07}] $y1 [expr {$u + 0.07}] $y2
    }

    # Join the gates of an nfet and the pfet above it
    proc gate_link {nfet pfet} {
        variable column
        set u [lindex $column($nfet) 0]
        link $u [lindex [gate $nfet] 0] [lindex [gate $pfet] 1]
        return $u
    }

    # Run a drain link from a pad into the channel, beside the gate pad
    # The link stands 0.14 um clear of the gate pad, and the pad is widened
    # over the link to leave no sliver where they meet.
    proc drain_link {name direction y} {
        lassign [pad $name $direction] pad_u bottom top
        set link_u [widen $name $direction]
        if {[string match mn* $name]} {
            link $link_u $bottom $y
        } else {
            link $link_u $y $top
        }
        return $link_u
    }

    # Widen a drain pad over its link and return the u of the link
    proc widen {name direction} {
        lassign [pad $name $direction] pad_u bottom top
        set link_u [drain_u $name $direction]
        local metal1 [expr {$pad_u - $direction * 0.115}] $bottom \
            [expr {$link_u + $direction * 0.07}] $top
        return $link_u
    }

    # Return the u of a drain link
    proc drain_u {name direction} {
        variable column
        lassign $column($name) u model length finger
        return [expr {$u + $direction * ($length / 2.0 + 0.285)}]
    }

    # Tie a source pad to its rail
    proc source {name direction} {
        variable nfet_base
        variable pfet_top
        lassign [pad $name $direction] u bottom top
        if {[string match mn* $name]} {
            local metal1 [expr {$u - 0.115}] $nfet_base [expr {$u + 0.115}] $bottom
        } else {
            local metal1 [expr {$u - 0.115}] $top [expr {$u + 0.115}] $pfet_top
        }
    }

    # Height of a channel level
    proc at_level {index} {
        variable nfet_base
        variable level
        return [expr {$nfet_base + [lindex $level $index]}]
    }

    # Drop a via1 on a channel level
    proc tap {u index} {
        via1 [x $u] [at_level $index]
    }

    # Draw a met2 track on a channel level between two vias
    proc track {index u1 u2} {
        set y [at_level $index]
        local metal2 [expr {min($u1, $u2) - 0.13}] [expr {$y - 0.16}] \
            [expr {max($u1, $u2) + 0.13}] [expr {$y + 0.16}]
    }

    # Draw a met2 leg up from y1 to the met3 run of a net
    proc leg {u y1 net} {
        variable run
        local metal2 [expr {$u - 0.14}] $y1 [expr {$u + 0.14}] $run($net)
        via2 [x $u] $run($net)
    }

    # Draw a met3 run between two x
    proc run_line {net x1 x2} {
        variable run
        rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$run($net) - 0.2}] \
            [expr {max($x1, $x2) + 0.2}] [expr {$run($net) + 0.2}]
    }

    # Place a snake resistor centred on x with its ends at the top
    # The resistor is flattened into the cell, because the implant that
    # Magic derives where two resistor cells meet leaves a sliver.
    proc place_resistor {kind name x} {
        variable resistor
        lassign $resistor($kind) strips strip_length bottom
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
            w 0.35 l $strip_length nx $strips snake 1 guard 0
        select cell $name
        upsidedown
        select clear
        select cell $name
        set here [box values]
        set half_width [expr {([lindex $here 2] - [lindex $here 0]) / 2.0}]
        move to [um [expr {$x - $half_width}]] [um $bottom]
        select clear
        flatten -doinplace $name
    }

    # Return the y of the top of a resistor
    proc resistor_top {kind} {
        variable resistor
        lassign $resistor($kind) strips strip_length bottom
        return [expr {$bottom + $strip_length}]
    }

    # Contact one end of a resistor on met1 and bring it up to met2
    # Direction 1 is the outer end; the x of the end is returned. The strips
    # stand at a pitch of 0.83 um.
    proc resistor_end {kind direction} {
        variable resistor
        lassign $resistor($kind) strips strip_length bottom u
        set width [expr {0.83 * $strips - 0.48}]
        set end [x [expr {$u + $direction * ($width / 2.0 - 0.175)}]]
        set top [resistor_top $kind]
        rect mcon [expr {$end - 0.085}] [expr {$top - 2.06}] [expr {$end + 0.085}] [expr {$top - 0.1}]
        rect metal1 [expr {$end - 0.175}] [expr {$top - 2.1}] [expr {$end + 0.175}] [expr {$top - 0.06}]
        via1 $end [expr {$top - 0.4}]
        return $end
    }

    # Draw one half of the cell
    proc draw_half {} {
        variable column
        variable nfet_base
        variable pfet_top
        variable cap_y
        variable resistor
        variable run
        variable height
        variable half
        set own [lindex {p1b p2b} [expr {$half - 1}]]
        set other [lindex {p2b p1b} [expr {$half - 1}]]

        # Place the devices
        foreach name [array names column] {
            device $name
        }

        # Tie the sources to the rails
        foreach {name direction} {
            mno 1 mnc -1 mnd 1 mna10 -1 mnb -1 mnj -1
            mpo -1 mpc -1 mpd -1 mpa10 -1 mpa -1 mpb 1 mpi -1
        } {
            source $name $direction
        }

        # Join the gates of each column
        foreach {nfet pfet} {mno mpo mnc mpc mnd mpd mna10 mpa10 mna mpa mnb mpb} {
            gate_link $nfet $pfet
        }

        # Join the drains of the inverters (C, A) and the NAND (N)
        foreach {nfet pfet} {mnc mpc mna10 mpa10 mna mpa} {
            drain_link $nfet 1 [lindex [pad $pfet 1] 1]
            widen $pfet 1
        }

        # Bridge the series pairs at pad level (NS, NI)
        lassign [pad mna -1] inner bottom top
        lassign [pad mnb 1] outer
        local metal1 [expr {$inner + 0.115}] $bottom [expr {$outer - 0.115}] $top
        lassign [pad mni -1] inner
        lassign [pad mnj 1] outer
        local metal1 [expr {$inner + 0.115}] $bottom [expr {$outer - 0.115}] $top

        # Bridge the input gates of the stack (VIN)
        lassign [gate mni] bottom top
        local metal1 [expr {[lindex $column(mnj) 0] + 3.98}] $bottom \
            [expr {[lindex $column(mni) 0] - 3.98}] $top

        # Carry the other half's output to the NAND gates (P2B)
        set u [lindex $column(mnb) 0]
        tap $u 3
        leg $u [at_level 3] $other

        # Join the NAND outputs to the first inverter (N)
        set u_nand [drain_u mna 1]
        set u_pb [drain_link mpb -1 [expr {[at_level 2] - 0.16}]]
        set u_gate [lindex $column(mna10) 0]
        foreach u [list $u_nand $u_pb $u_gate] {
            tap $u 2
        }
        track 2 $u_gate $u_pb

        # Join the input stage to the NAND (CLK)
        # The link runs inside the drain pads, 0.14 um clear of both gates.
        lassign [pad mni 1] u bottom top
        set u_clk [expr {$u + 0.045}]
        link $u_clk $top [lindex [pad mpi 1] 1]
        set u_gate [lindex $column(mna) 0]
        tap $u_clk 1
        tap $u_gate 1
        track 1 $u_gate $u_clk

        # Join the first inverter to the delay stage (A)
        set u_drain [drain_u mna10 1]
        set u_gate [lindex $column(mnd) 0]
        tap $u_drain 1
        tap $u_gate 1
        track 1 $u_gate $u_drain

        # Join the delay stage to the second inverter and the capacitor (D)
        set u_drain [drain_link mpd 1 [expr {[at_level 2] - 0.16}]]
        set u_gate [lindex $column(mnc) 0]
        tap $u_drain 2
        tap $u_gate 2
        track 2 $u_gate $u_drain
        tap $u_gate 0
        set bar [expr {$cap_y + 5.14}]
        local metal2 [expr {$u_gate - 0.13}] $bar [expr {$u_gate + 0.13}] [at_level 0]
        via1 [x $u_gate] $bar
        lassign [pad mpd 1] u_pad
        set pad_y [expr {$pfet_top - 0.7}]
        via1 [x $u_pad] $pad_y
        leg $u_pad $pad_y d

        # Take the delay switch drain up to the resistor (DS)
        set u_drain [drain_link mnd -1 [expr {[at_level 3] + 0.16}]]
        tap $u_drain 3
        leg $u_drain [at_level 3] ds

        # Join the second inverter to the output stage (C)
        set u_drain [drain_u mnc 1]
        set u_gate [lindex $column(mno) 0]
        tap $u_drain 1
        tap $u_gate 1
        track 1 $u_gate $u_drain

        # Take the pull-up drain up to the edge resistor (PU)
        lassign [pad mpo 1] u_pad
        via1 [x $u_pad] $pad_y
        leg $u_pad $pad_y pu

        # Take the output up to its pin (P1B)
        set u_drain [drain_link mno -1 [expr {[at_level 3] + 0.16}]]
        tap $u_drain 3
        local metal2 [expr {$u_drain - 0.14}] [at_level 3] [expr {$u_drain + 0.14}] $height
        via2 [x $u_drain] $run($own)

        # Bring the input gate up to its pin (VIN)
        set u [lindex $column(mpi) 0]
        local metal1 [expr {$u - 0.15}] [lindex [gate mni] 1] [expr {$u + 0.15}] [lindex [gate mpi] 0]
        set y [expr {[lindex [gate mpi] 0] + 0.11}]
        via1 [x $u] $y
        local metal2 [expr {$u - 0.14}] $y [expr {$u + 0.14}] $height

        # Place the resistors and contact their ends
        foreach kind {rd re} {
            place_resistor $kind x$kind$half [x [lindex $resistor($kind) 3]]
        }
        set ends {}
        foreach kind {rd re} {
            foreach direction {1 -1} {
                lappend ends [resistor_end $kind $direction]
            }
        }

        # Drop the resistor ends onto their runs
        # The outer end of RD goes to the delay switch and its inner end to
        # D, the outer end of RE to the output and its inner end to PU.
        foreach end $ends net [list ds d $own pu] kind {rd rd re re} {
            set top [expr {[resistor_top $kind] - 0.4}]
            rect metal2 [expr {$end - 0.14}] $run($net) [expr {$end + 0.14}] $top
            via2 $end $run($net)
        }
        return $ends
    }
}

proc draw_phase_gen {} {
    namespace eval phase_gen {
        cellname create phase_gen
        load phase_gen
        units microns
        snap internal

        # Draw both halves
        set side 1
        set half 1
        set ends_1 [draw_half]
        set side -1
        set half 2
        set ends_2 [draw_half]

        # Place the delay capacitors, which share the tap ring side on the
        # centre line
        set offset 31.44
        place pfet_01v8 xcd1 [expr {$centre - $offset}] $cap_y w 10 l 10 nf 6 \
            topc 1 botc 0 viagb 100
        place pfet_01v8 xcd2 [expr {$centre + $offset}] $cap_y w 10 l 10 nf 6 \
            topc 1 botc 0 viagb 100

        # Join the gate contacts of each capacitor and tie every strip to
        # the ring below it
        foreach x0 [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
            rect metal1 [expr {$x0 - 30.705}] [expr {$cap_y + 5.025}] \
                [expr {$x0 + 30.705}] [expr {$cap_y + 5.255}]
            for {set strip 0} {$strip < 7} {incr strip} {
                set x [expr {$x0 - 30.87 + $strip * 10.29}]
                rect metal1 [expr {$x - 0.115}] [expr {$cap_y - 5.655}] \
                    [expr {$x + 0.115}] [expr {$cap_y - 5.18}]
            }
        }

        # Run the nfet and pfet rails across both halves
        set reach 29.89
        rect metal1 [expr {$centre - $reach}] [expr {$nfet_base - 0.115}] \
            [expr {$centre + $reach}] [expr {$nfet_base + 0.115}]
        set inner [expr {[lindex $column(mpi) 0] - 1.715}]
        foreach sign {-1 1} {
            rect metal1 [expr {$centre + $sign * $reach}] [expr {$pfet_top - 0.115}] \
                [expr {$centre + $sign * $inner}] [expr {$pfet_top + 0.115}]
        }

        # Join the two pfet rails on met2 and bring VDD to the top edge
        set source [expr {[lindex $column(mpi) 0] - 1.145}]
        via1 [expr {$centre - $source}] $pfet_top
        via1 [expr {$centre + $source}] $pfet_top
        rect metal2 [expr {$centre - $source}] [expr {$pfet_top - 0.16}] \
            [expr {$centre + $source}] [expr {$pfet_top + 0.16}]
        rect metal2 [expr {$centre + 0.7}] $pfet_top [expr {$centre + 1.3}] $height

        # Run the VSS spine up the centre line from ring to ring
        rect metal1 [expr {$centre - 0.2}] 0.2 [expr {$centre + 0.2}] [expr {$height - 0.2}]

        # Run the met3 lines of each half and the two crossings
        foreach sign {1 -1} ends [list $ends_1 $ends_2] {
            lassign $ends rd_outer rd_inner re_outer re_inner
            set x_pu [expr {$centre - $sign * 29.32}]
            set x_d [expr {$centre - $sign * 25.31}]
            set x_ds [expr {$centre - $sign * 24.73}]
            run_line pu $re_inner $x_pu
            run_line d $rd_inner $x_d
            run_line ds $rd_outer $x_ds
        }
        lassign $ends_1 rd_outer rd_inner re_outer_1
        lassign $ends_2 rd_outer rd_inner re_outer_2
        set nand [lindex $column(mnb) 0]
        run_line p1b $re_outer_1 [expr {$centre + $nand}]
        run_line p2b $re_outer_2 [expr {$centre - $nand}]

        # Ring the cell with substrate taps just inside its boundary
        set right [expr {$width - 0.2}]
        set top [expr {$height - 0.2}]
        ring_side 0.2 0.2 $right 0.7
        ring_side 0.2 [expr {$top - 0.5}] $right $top
        ring_side 0.2 0.2 0.7 $top
        ring_side [expr {$right - 0.5}] 0.2 $right $top

        # Label the ports, inputs and outputs on the top edge
        set edge [expr {$height - 0.6}]
        set input [lindex $column(mpi) 0]
        set output 28.74
        pin VIP 1 metal2 [expr {$centre + $input - 0.14}] $edge [expr {$centre + $input + 0.14}] $height
        pin VIN 2 metal2 [expr {$centre - $input - 0.14}] $edge [expr {$centre - $input + 0.14}] $height
        pin VDD 3 metal2 [expr {$centre + 0.7}] $edge [expr {$centre + 1.3}] $height
        pin VSS 4 metal1 [expr {$centre - 1.0}] 0.0 [expr {$centre + 1.0}] 0.7
        pin P1B 5 metal2 [expr {$centre - $output - 0.14}] $edge [expr {$centre - $output + 0.14}] $height
        pin P2B 6 metal2 [expr {$centre + $output - 0.14}] $edge [expr {$centre + $output + 0.14}] $height
    }
}

# Draw the cell and write it where the run started
draw_phase_gen
select top cell
writeall force
gds write phase_gen.gds
quit -noprompt
