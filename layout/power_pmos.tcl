# Power pfet layout

namespace eval power_pmos {
    # Cell outline and device centres
    # MP1 keeps its source (VDC1) on the right and MP2 mirrors it, so both
    # outputs come down the middle and the inputs leave at the sides.
    variable width 58.28
    variable height 27.0
    variable centre_y 13.5
    variable centre_x
    set centre_x(xmp1) 15.52
    set centre_x(xmp2) 42.76
    variable side
    set side(xmp1) 1
    set side(xmp2) -1

    # Gate cross-over tracks on met3, VIN above and VIP below
    variable track_top 25.5
    variable track_bottom 1.5

    # Finger grid of the generated device, about its centre
    variable pitch 0.48
    variable fingers 48
    variable first_strip -11.52
    variable gate_bar_inner 10.205
    variable gate_bar_outer 10.6

    # Strap bands across the fingers, drain and source in turn from the bottom
    variable bands 8
    variable band_bottom -9.85
    variable band_height 2.2
    variable band_step 2.5

    # Spines, in the device's own x with the source side positive
    variable source_spine {11.72 13.32}
    variable drain_spine {-14.32 -12.72}
    variable tie_x 12.09
    variable gate_join {-13.72 -13.32}

    proc um {value} {
        return [format %.3fum $value]
    }

    # Paint one rectangle in microns
    proc rect {layer x1 y1 x2 y2} {
        box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    # Paint a rectangle given in a device's own x, mirrored for MP2
    proc local {device layer u1 y1 u2 y2} {
        variable centre_x
        variable side
        variable centre_y
        set x0 $centre_x($device)
        set sign $side($device)
        rect $layer [expr {$x0 + $sign * $u1}] [expr {$centre_y + $y1}] \
            [expr {$x0 + $sign * $u2}] [expr {$centre_y + $y2}]
    }

    # Paint a via1 column stretched along y, with its metal margins
    proc via_column {device u y1 y2} {
        local $device via1 [expr {$u - 0.13}] $y1 [expr {$u + 0.13}] $y2
        foreach metal {metal1 metal2} {
            local $device $metal [expr {$u - 0.13}] [expr {$y1 - 0.03}] \
                [expr {$u + 0.13}] [expr {$y2 + 0.03}]
        }
    }

    # Paint a contact centred on x y with half-micron pads of both metals
    # Magic writes no via2 cut for a contact under 0.28 um, while its own
    # extraction still connects it.
    proc via {cut lower upper x y} {
        set half [dict get {via1 0.13 via2 0.15} $cut]
        rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # Stack contacts from one metal to another on x y
    proc stack {from to x y} {
        set cuts {metal1 via1 metal2 via2 metal3}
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

    # Label a rectangle on the boundary as a port of the cell
    proc pin {name index layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }

    # Generate one pfet with its n-tap ring and move its centre to x y
    # The ring is contacted on met1 on the source side only, because the
    # gate bars leave over the ring on the drain side.
    proc place {device x y args} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $device {*}$args
        units internal
        set bound [cellname list property [instance list celldef $device] FIXED_BBOX]
        units microns
        select cell $device
        set here [box values]
        move to [um [expr {[lindex $here 0] + $x + [lindex $bound 0] * 0.005}]] \
            [um [expr {[lindex $here 1] + $y + [lindex $bound 1] * 0.005}]]
        select clear
    }

    # Strap the sources and drains of one device to its spines
    # Even strips, the two outer ones among them, are sources. Bands and
    # spines are doubled on met3 to keep the long runs low in resistance, and
    # each band's via2 columns sit over the other net's strips, between its
    # via1 columns.
    proc strap {device} {
        variable pitch
        variable fingers
        variable first_strip
        variable bands
        variable band_bottom
        variable band_height
        variable band_step
        variable source_spine
        variable drain_spine
        variable tie_x

        set last_strip [expr {$first_strip + $fingers * $pitch}]
        for {set band 0} {$band < $bands} {incr band} {
            set y1 [expr {$band_bottom + $band * $band_step}]
            set y2 [expr {$y1 + $band_height}]
            set parity [expr {($band + 1) % 2}]
            if {$parity} {
                set u1 [lindex $drain_spine 0]
                set u2 [expr {$last_strip - $pitch + 0.18}]
            } else {
                set u1 [expr {$first_strip - 0.18}]
                set u2 [lindex $source_spine 1]
            }
            foreach metal {metal2 metal3} {
                local $device $metal $u1 $y1 $u2 $y2
            }
            for {set strip $parity} {$strip <= $fingers} {incr strip 2} {
                via_column $device [expr {$first_strip + $strip * $pitch}] \
                    [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
            }
            for {set strip [expr {1 - $parity}]} {$strip < $fingers} {incr strip 2} {
                set u [expr {$first_strip + $strip * $pitch}]
                local $device via2 [expr {$u - 0.15}] [expr {$y1 + 0.1}] \
                    [expr {$u + 0.15}] [expr {$y2 - 0.1}]
            }
        }

        # Run the spines over the band ends on met2 and met3
        set top [expr {$band_bottom + ($bands - 1) * $band_step + $band_height}]
        foreach metal {metal2 metal3} {
            local $device $metal [lindex $source_spine 0] $band_bottom [lindex $source_spine 1] $top
            local $device $metal [lindex $drain_spine 0] $band_bottom [lindex $drain_spine 1] $top
        }

        # Join the spines' two metals, clear of the tie column
        local $device via2 [expr {[lindex $drain_spine 0] + 0.2}] [expr {$band_bottom + 0.1}] \
            [expr {[lindex $drain_spine 1] - 0.2}] [expr {$top - 0.1}]
        local $device via2 [expr {$tie_x + 0.43}] [expr {$band_bottom + 0.1}] \
            [expr {[lindex $source_spine 1] - 0.2}] [expr {$top - 0.1}]

        # Tie the n-tap ring to the source spine
        via_column $device $tie_x -9.5 9.5
    }

    # Join the gate contacts above and below the fingers on met1
    proc gate {device} {
        variable gate_bar_inner
        variable gate_bar_outer
        variable gate_join
        variable first_strip
        set inner [expr {-$first_strip}]
        set outer [lindex $gate_join 0]
        local $device metal1 $outer $gate_bar_inner $inner $gate_bar_outer
        local $device metal1 $outer -$gate_bar_outer $inner -$gate_bar_inner
        local $device metal1 [lindex $gate_join 0] -$gate_bar_outer [lindex $gate_join 1] $gate_bar_outer
    }
}

proc draw_power_pmos {} {
    namespace eval power_pmos {
        cellname create power_pmos
        load power_pmos
        snap internal

        # Place the two pfets, 48 fingers of 20 um each
        # The generator contacts every strip up to met1 along its whole length.
        place xmp1 $centre_x(xmp1) $centre_y w 20 l 0.15 nf 48 viagr 100
        place xmp2 $centre_x(xmp2) $centre_y w 20 l 0.15 nf 48 viagl 100

        # Strap both devices and join their gates
        foreach device {xmp1 xmp2} {
            strap $device
            gate $device
        }

        # Carry MP1's gate (VIN) over the top to MP2's drain spine
        # Each gate join runs under its own drain spine, so one x serves both.
        lassign $drain_spine spine_outer spine_inner
        set middle [expr {($spine_outer + $spine_inner) / 2.0}]
        set left_x [expr {$centre_x(xmp1) + $middle}]
        set right_x [expr {$centre_x(xmp2) - $middle}]
        set bar_top [expr {$centre_y + $gate_bar_outer}]
        rect metal1 [expr {$left_x - 0.2}] $bar_top [expr {$left_x + 0.2}] $track_top
        stack metal1 metal3 $left_x $track_top
        rect metal3 $left_x [expr {$track_top - 0.25}] $right_x [expr {$track_top + 0.25}]
        local xmp2 metal2 $spine_outer 0.0 $spine_inner [expr {$track_top + 0.25 - $centre_y}]
        stack metal2 metal3 $right_x $track_top

        # Carry MP2's gate (VIP) under the bottom to MP1's drain spine
        set bar_bottom [expr {$centre_y - $gate_bar_outer}]
        rect metal1 [expr {$right_x - 0.2}] $track_bottom [expr {$right_x + 0.2}] $bar_bottom
        stack metal1 metal3 $right_x $track_bottom
        rect metal3 $left_x [expr {$track_bottom - 0.25}] $right_x [expr {$track_bottom + 0.25}]
        local xmp1 metal2 $spine_outer [expr {$track_bottom - 0.25 - $centre_y}] $spine_inner 0.0
        stack metal2 metal3 $left_x $track_bottom

        # Ring the cell with substrate taps just inside its boundary
        # The tap implant reaches 0.125 um past the ring, so the ring stands
        # 0.2 um in to keep the implant within the outline.
        set left 0.2
        set bottom 0.2
        set right [expr {$width - 0.2}]
        set top [expr {$height - 0.2}]
        ring_side $left $bottom $right [expr {$bottom + 0.5}]
        ring_side $left [expr {$top - 0.5}] $right $top
        ring_side $left $bottom [expr {$left + 0.5}] $top
        ring_side [expr {$right - 0.5}] $bottom $right $top

        # Bring the inputs to the side edges and the outputs to the bottom edge
        # The output legs are doubled on met3 down to 0.3 um above the VIP
        # track, which they cross on met2 alone.
        pin VIP 1 metal2 0.0 [expr {$centre_y - 0.8}] $left_x [expr {$centre_y + 0.8}]
        pin VIN 2 metal2 $right_x [expr {$centre_y - 0.8}] $width [expr {$centre_y + 0.8}]
        set leg_bottom [expr {$track_bottom + 0.55 - $centre_y}]
        lassign $source_spine source_inner source_outer
        set index 3
        foreach {name device} {VDC1 xmp1 VDC2 xmp2} {
            set x1 [expr {$centre_x($device) + $side($device) * $source_inner}]
            set x2 [expr {$centre_x($device) + $side($device) * $source_outer}]
            local $device metal2 $source_inner -$centre_y $source_outer $band_bottom
            local $device metal3 $source_inner $leg_bottom $source_outer $band_bottom
            local $device via2 [expr {$tie_x + 0.43}] [expr {$leg_bottom + 0.1}] \
                [expr {$source_outer - 0.2}] [expr {$band_bottom + 0.1}]
            pin $name $index metal2 $x1 0.0 $x2 1.0
            incr index
        }
        pin VSS 5 metal1 4.0 0.0 6.0 0.7
    }
}

# Draw the cell and write it where the run started
draw_power_pmos
select top cell
writeall force
gds write power_pmos.gds
quit -noprompt
