# Combiner layout

namespace eval combiner {
    # Device centres, left to right: MP11 MP13 | MP14 MP12
    # The pairs are mirror images about the VREC spine. All four devices
    # sit in one VREC well, and neighbours share one side of their n-tap
    # rings, so the device pitch is the ring pitch of the generator.
    variable pitch 14.58
    variable margin 1.0
    variable well_gap 0.5
    variable well_half 7.555
    variable well_reach 11.095
    variable edge [expr {$margin + 0.5 + $well_gap}]
    variable width [expr {2 * ($edge + $well_half) + 3 * $pitch}]
    variable height [expr {2 * ($edge + $well_reach)}]
    variable middle [expr {$height / 2.0}]
    variable centre
    set centre(MP11) [expr {$edge + $well_half}]
    set centre(MP13) [expr {$centre(MP11) + $pitch}]
    set centre(MP14) [expr {$width - $centre(MP13)}]
    set centre(MP12) [expr {$width - $centre(MP11)}]

    # Generated device, relative to its centre
    variable fingers 28
    variable finger_pitch 0.48
    variable first_strip [expr {-$fingers * $finger_pitch / 2.0}]
    variable gate_pad {10.205 10.435}

    # Horizontal straps, bottom to top, on alternate nets (source, drain)
    variable strap_centres {-8.75 -6.25 -3.75 -1.25 1.25 3.75 6.25 8.75}
    variable strap_half 0.9

    # Paint one rectangle in microns
    proc rect {layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }

    # Place one generated device with its centre on x y
    proc place {model name x y args} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
        units internal
        set bound [cellname list property [instance list celldef $name] FIXED_BBOX]
        units microns
        select cell $name
        set here [box values]
        move to [expr {[lindex $here 0] + $x + [lindex $bound 0] * 0.005}] \
            [expr {[lindex $here 1] + $y + [lindex $bound 1] * 0.005}]
        select clear
    }

    # Drop a column of via1 cuts from a finger strip onto a met2 strap
    # The met1 is widened to 0.26 um under the cuts, which the 0.23 um strip
    # of the generator cannot enclose.
    proc strap_via {x y} {
        variable strap_half
        set bottom [expr {$y - $strap_half + 0.03}]
        set top [expr {$y + $strap_half - 0.03}]
        rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.03}] [expr {$x + 0.13}] [expr {$top + 0.03}]
        rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    }

    # Paint a square via1 with both metal pads
    proc via {x y} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # Draw one side of the substrate guard ring, tapped along its length
    proc ring_side {x1 y1 x2 y2} {
        rect psubdiff $x1 $y1 $x2 $y2
        if {($x2 - $x1) > ($y2 - $y1)} {
            set mid [expr {($y1 + $y2) / 2.0}]
            set cut [list [expr {$x1 + 0.12}] [expr {$mid - 0.085}] [expr {$x2 - 0.12}] [expr {$mid + 0.085}]]
        } else {
            set mid [expr {($x1 + $x2) / 2.0}]
            set cut [list [expr {$mid - 0.085}] [expr {$y1 + 0.12}] [expr {$mid + 0.085}] [expr {$y2 - 0.12}]]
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

    # Tie both sides of a device's n-tap ring to its outer source strips
    proc body_tie {x} {
        variable middle
        variable first_strip
        foreach side {-1 1} {
            set ring [expr {$x + $side * 7.21}]
            set strip [expr {$x - $side * ($first_strip + 0.085)}]
            rect locali [expr {min($ring, $strip)}] [expr {$middle - 9.9}] \
                [expr {max($ring, $strip)}] [expr {$middle + 9.9}]
        }
    }

    # Drop via columns on every strip of one net under its straps
    # Even strips (the outer ones included) are sources, odd strips drains.
    proc strip_vias {x parity} {
        variable middle
        variable first_strip
        variable fingers
        variable finger_pitch
        variable strap_centres
        foreach offset $strap_centres index {0 1 2 3 4 5 6 7} {
            if {$index % 2 != $parity} continue
            for {set strip $parity} {$strip <= $fingers} {incr strip 2} {
                strap_via [expr {$x + $first_strip + $strip * $finger_pitch}] [expr {$middle + $offset}]
            }
        }
    }

    # Run the straps of one net between two x limits
    proc straps {parity x1 x2} {
        variable middle
        variable strap_centres
        variable strap_half
        foreach offset $strap_centres index {0 1 2 3 4 5 6 7} {
            if {$index % 2 != $parity} continue
            set y [expr {$middle + $offset}]
            rect metal2 $x1 [expr {$y - $strap_half}] $x2 [expr {$y + $strap_half}]
        }
    }

    # Join the gate pads of one pair above and below, link them over the
    # ring they share and drop the link onto met2; return the x of the link
    proc gate_strap {outer inner} {
        variable middle
        variable gate_pad
        lassign $gate_pad low high
        set x1 [expr {min($outer, $inner) - 6.68}]
        set x2 [expr {max($outer, $inner) + 6.68}]
        rect metal1 $x1 [expr {$middle + $low}] $x2 [expr {$middle + $high + 0.17}]
        rect metal1 $x1 [expr {$middle - $high - 0.17}] $x2 [expr {$middle - $low}]
        set link [expr {($outer + $inner) / 2.0}]
        rect metal1 [expr {$link - 0.25}] [expr {$middle - $high - 0.17}] \
            [expr {$link + 0.25}] [expr {$middle + $high + 0.17}]
        set pad [expr {$middle - ($low + $high + 0.17) / 2.0}]
        via $link $pad
        rect metal2 [expr {$link - 0.25}] 0.0 [expr {$link + 0.25}] [expr {$pad + 0.16}]
        return $link
    }
}

proc draw_combiner {} {
    namespace eval combiner {
        cellname create combiner
        load combiner
        units microns
        snap internal

        # Place the four switches, 28 fingers of 20 um each
        foreach name {MP11 MP13 MP14 MP12} {
            place pfet_01v8 x[string tolower $name] $centre($name) $middle \
                w 20 l 0.15 nf $fingers
        }

        # Draw one VREC well under all four devices
        rect nwell [expr {$centre(MP11) - $well_half}] [expr {$middle - $well_reach}] \
            [expr {$centre(MP12) + $well_half}] [expr {$middle + $well_reach}]

        # Tie the well to the VREC sources of MP13 and MP14
        # The rings of MP11 and MP12 reach VREC through the sides they share
        # with MP13 and MP14. Their own outer strips carry VDC1 and VDC2 and
        # must stay off the ring.
        foreach name {MP13 MP14} {
            body_tie $centre($name)
        }

        # Drop the source and drain strips onto their straps
        foreach name {MP11 MP13 MP14 MP12} {
            strip_vias $centre($name) 0
            strip_vias $centre($name) 1
        }

        # Draw the VDC1, VDC2 and VREC spines beside the MID strap ends
        set spine_bottom [expr {$middle - 9.65}]
        set spine_top [expr {$middle + 9.65}]
        set vdc1_spine [list $margin [expr {$centre(MP11) - 6.62}]]
        set vdc2_spine [list [expr {$centre(MP12) + 6.62}] [expr {$width - $margin}]]
        set vrec_spine [list [expr {$centre(MP13) + 6.62}] [expr {$centre(MP14) - 6.62}]]
        foreach spine [list $vdc1_spine $vdc2_spine] {
            rect metal2 [lindex $spine 0] $spine_bottom [lindex $spine 1] $spine_top
        }
        rect metal2 [lindex $vrec_spine 0] $spine_bottom [lindex $vrec_spine 1] $height

        # Comb the source straps into the spines and run the MID straps
        # straight across each pair
        straps 0 [lindex $vdc1_spine 0] [expr {$centre(MP11) + 6.95}]
        straps 0 [expr {$centre(MP13) - 6.95}] [expr {$centre(MP14) + 6.95}]
        straps 0 [expr {$centre(MP12) - 6.95}] [lindex $vdc2_spine 1]
        straps 1 [expr {$centre(MP11) - 6.47}] [expr {$centre(MP13) + 6.47}]
        straps 1 [expr {$centre(MP14) - 6.47}] [expr {$centre(MP12) + 6.47}]

        # Strap the gates of each pair down to their pins
        set p1b [gate_strap $centre(MP11) $centre(MP13)]
        set p2b [gate_strap $centre(MP12) $centre(MP14)]

        # Ring the cell with substrate taps inside the boundary
        set right [expr {$width - $margin}]
        set top [expr {$height - $margin}]
        ring_side $margin $margin $right [expr {$margin + 0.5}]
        ring_side $margin [expr {$top - 0.5}] $right $top
        ring_side $margin $margin [expr {$margin + 0.5}] $top
        ring_side [expr {$right - 0.5}] $margin $right $top

        # Label the ports on the boundary
        pin VDC1 1 0.0 [expr {$middle - 1.0}] [lindex $vdc1_spine 0] [expr {$middle + 1.0}]
        pin VDC2 2 [lindex $vdc2_spine 1] [expr {$middle - 1.0}] $width [expr {$middle + 1.0}]
        pin VREC 3 [lindex $vrec_spine 0] [expr {$height - 0.6}] [lindex $vrec_spine 1] $height
        pin P1B 4 [expr {$p1b - 0.25}] 0.0 [expr {$p1b + 0.25}] 0.6
        pin P2B 5 [expr {$p2b - 0.25}] 0.0 [expr {$p2b + 0.25}] 0.6
        set x [expr {$width / 2.0}]
        via [expr {$x - 0.3}] [expr {$margin + 0.25}]
        via [expr {$x + 0.3}] [expr {$margin + 0.25}]
        pin VSS 6 [expr {$x - 0.6}] 0.0 [expr {$x + 0.6}] [expr {$margin + 0.41}]
    }
}

# Draw the cell and write it where the run started
draw_combiner
select top cell
writeall force
gds write combiner.gds
quit -noprompt
