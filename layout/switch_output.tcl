# Switch output piece of active_switch

proc draw_switch_output {} {
    set saved_units [units]
    set saved_snap [snap]

    # Place one generated device with its guard ring centred on x y
    set place {{model name x y args} {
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
    }}

    # Paint one rectangle in microns
    set rect {{layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}

    # Paint a contact with its metal surround, stretched vertically
    set via {{layer x1 y1 x2 y2} {
        set margins {via1 {metal1 0 0.03 metal2 0 0.03}
                     via2 {metal2 0 0.045 metal3 0.025 0.045}
                     via3 {metal3 0 0.03 metal4 0.005 0.03}}
        foreach {metal dx dy} [dict get $margins $layer] {
            box {*}[lmap value [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] \
                [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {format %.3fum $value}]
            paint $metal
        }
        box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
        paint $layer
    }}

    # Paint a square contact centred on x y
    set cut {{layer x y {size 0.26}} {
        upvar via via
        set half [expr {$size / 2.0}]
        apply $via $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }}

    # Draw a met2 pad on the boundary and name it
    set pin {{name x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint metal2
        label $name c metal2
    }}

    cellname create as_output
    load as_output
    units microns
    snap internal

    # Place the lower nfet row, gates up
    set gates_up {topc 1 botc 0}
    apply $place nfet_01v8 xmnyc 1.815 1.64 w 0.42 l 1 {*}$gates_up
    apply $place nfet_01v8 xmn13 4.745 1.64 w 0.42 l 2 {*}$gates_up viagb 100
    apply $place nfet_01v8 xmn14 8.175 1.64 w 0.42 l 2 {*}$gates_up
    apply $place nfet_01v8 xmnt2 11.105 1.64 w 0.42 l 1 {*}$gates_up
    apply $place nfet_01v8 xmn7 15.035 1.64 w 0.42 l 4 {*}$gates_up
    apply $place nfet_01v8 xmnd 20.465 1.64 w 0.42 l 4 {*}$gates_up
    apply $place nfet_01v8_lvt xmn15 23.97 1.64 w 0.42 l 0.15 {*}$gates_up
    apply $place nfet_01v8 xmn8 26.4 1.93 w 1 l 0.15 {*}$gates_up viagb 100
    apply $place nfet_01v8 xmn12 28.83 1.93 w 1 l 0.15 {*}$gates_up viagb 100

    # Place the pfet row above it, gates down
    set gates_down {topc 0 botc 1}
    apply $place pfet_01v8_lvt xmpyc 1.815 5.965 w 0.42 l 1 {*}$gates_down
    apply $place pfet_01v8_lvt xmp13 4.745 5.965 w 0.42 l 2 {*}$gates_down viagt 100
    apply $place pfet_01v8_lvt xmp14 8.175 5.965 w 0.42 l 2 {*}$gates_down
    apply $place pfet_01v8 xmpr 11.105 5.965 w 0.42 l 1 {*}$gates_down
    apply $place pfet_01v8 xmpry 13.535 5.965 w 0.42 l 1 {*}$gates_down
    apply $place pfet_01v8_lvt xmp9 15.965 5.965 w 0.42 l 1 {*}$gates_down
    apply $place pfet_01v8_lvt xmpd 18.395 5.965 w 0.42 l 1 {*}$gates_down
    apply $place pfet_01v8_lvt xmp15 23.97 6.755 w 2 l 1 {*}$gates_down viagt 100
    apply $place pfet_01v8_lvt xmp10 26.4 6.755 w 2 l 1 {*}$gates_down
    apply $place pfet_01v8_lvt xmp12 28.83 6.755 w 2 l 1 {*}$gates_down

    # Place the power switch
    apply $place nfet_01v8_lvt xmn 34.5 3.3 w 3.875 l 0.15 nf 4 viagb 100

    # Place the long bias and timer devices
    set long {w 0.5 l 20 topc 1 botc 0}
    apply $place nfet_01v8 xmnt1 30.48 10.8 {*}$long viagl 100
    apply $place nfet_01v8 xmnt3 30.48 13.05 {*}$long
    set long {w 0.42 l 20 topc 1 botc 0 viagr 100}
    apply $place pfet_01v8_lvt xmpds 30.48 15.6 {*}$long
    apply $place pfet_01v8_lvt xmp9s 30.48 17.82 {*}$long

    # Place the timer capacitor above the small-device rows
    box 0.3um 10.0um 0.3um 10.0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xct w 17 l 17

    # Merge the pfet wells
    apply $rect nwell 0.335 4.835 30.31 8.675

    # Draw the VSS rail, spine and source stubs
    apply $rect metal1 0.0 0.25 36.2 0.8
    apply $rect metal1 0.0 0.25 0.5 9.8
    foreach x {1.17 3.6 9.32 17.18 18.32 23.75 26.18 28.61} {
        apply $rect metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] 1.4
    }

    # Tie the capacitor bottom plate to the spine
    apply $rect metal2 0.0 9.3 1.0 9.95
    apply $cut via1 0.18 9.58
    apply $cut via2 0.7 9.59 0.28
    apply $rect metal3 0.3 9.3 1.0 10.0

    # Tie the long nfet bodies to the bottom plate
    # The plate is the nearest VSS metal, so the guard rings reach VSS through it.
    apply $rect locali 19.68 12.75 20.42 12.95
    apply $rect locali 19.68 11.6 19.85 12.25
    apply $cut via1 19.765 11.1
    apply $rect metal2 19.5 10.92 20.0 11.28
    apply $cut via2 19.765 11.1 0.28
    apply $rect metal3 19.16 10.85 20.1 11.35

    # Draw the VDD rails and source stubs
    apply $rect metal2 0.0 6.715 22.0 7.25
    apply $rect metal2 21.45 6.715 22.0 8.83
    apply $rect metal2 21.45 8.295 41.33 8.83
    foreach x {1.17 3.6 10.46} {
        apply $rect metal1 [expr {$x - 0.115}] 6.2 [expr {$x + 0.115}] 7.11
        apply $cut via1 $x 6.98
    }
    apply $rect metal1 23.21 7.8 23.44 8.69
    apply $cut via1 23.325 8.56

    # Strap the long pfet sources to VDD
    apply $rect metal1 40.51 15.21 41.31 15.63
    apply $rect metal1 40.51 17.43 41.31 17.85
    apply $rect metal1 41.08 8.3 41.31 17.85
    apply $cut via1 41.195 8.56

    # Join series devices inside the rows
    apply $rect metal1 5.775 1.275 7.145 1.695
    apply $rect metal1 5.775 5.935 7.145 6.355
    apply $rect metal1 24.5 6.6 25.87 7.0
    apply $rect metal1 26.93 6.6 28.3 7.0

    # Bridge TR on met2 so that NT can pass beneath it on met1
    apply $cut via1 11.75 6.065
    apply $cut via1 12.89 6.065
    apply $rect metal2 11.62 5.935 13.02 6.195

    # Join the long nfets at their right ends (NT2)
    apply $rect metal1 40.6 10.895 40.74 12.645

    # Link the gates of stacked pairs (YB, TM, GATE, Y, D, SU, YB, DIS)
    apply $rect metal1 1.6 2.0 2.0 5.6
    apply $rect metal1 4.5 2.0 5.0 5.6
    apply $rect metal1 7.9 2.0 8.4 5.6
    apply $rect metal1 15.7 2.0 16.2 5.6
    apply $rect metal1 18.49 2.0 18.75 5.6
    apply $rect metal1 23.825 2.0 24.115 5.6
    apply $rect metal1 26.255 2.5 26.545 5.6
    apply $rect metal1 28.685 2.5 28.975 5.6

    # Drop the drain stubs into the channel
    apply $rect metal1 2.435 1.5 2.575 6.1
    apply $rect metal1 6.915 1.5 7.055 3.48
    apply $rect metal1 9.295 3.22 9.435 6.1
    apply $rect metal1 10.345 1.5 10.485 4.38
    apply $rect metal1 14.155 4.12 14.295 6.1
    apply $rect metal1 12.775 1.5 12.915 3.93
    apply $rect metal1 15.205 3.67 15.345 6.1
    apply $rect metal1 19.015 4.57 19.155 6.1
    apply $rect metal1 22.585 1.5 22.725 4.83
    apply $rect metal1 10.98 4.57 11.22 5.6
    apply $rect metal1 13.42 5.02 13.65 5.6
    apply $rect metal1 10.98 2.0 11.22 3.03
    apply $rect metal1 29.45 2.77 29.59 6.1
    foreach x {24.19 26.62 29.05} {
        apply $cut via1 $x 1.43
        apply $rect metal2 [expr {$x - 0.13}] 1.3 [expr {$x + 0.13}] 3.0
    }

    # Run the channel tracks (GATE, DIS, YB, TM and D, DL and SU, YC and Y)
    apply $rect metal2 8.02 2.8 30.4 3.0
    apply $rect metal2 6.855 3.25 28.96 3.45
    apply $rect metal2 1.67 3.7 26.53 3.9
    apply $rect metal2 4.62 4.15 14.355 4.35
    apply $rect metal2 18.49 4.15 31.0 4.35
    apply $rect metal2 10.97 4.6 22.785 4.8
    apply $rect metal2 23.84 4.6 30.83 4.8
    apply $rect metal2 2.375 5.05 13.665 5.25
    apply $rect metal2 15.82 5.05 30.6 5.25
    foreach {x y} {8.15 2.9 11.1 2.9 29.52 2.9 30.1 2.9
                   6.985 3.35 9.365 3.35 28.83 3.35
                   1.8 3.8 12.845 3.8 15.275 3.8 26.4 3.8
                   4.75 4.25 9.89 4.25 10.415 4.25 14.225 4.25 18.62 4.25
                   11.1 4.7 19.085 4.7 22.655 4.7 23.97 4.7 30.7 4.7
                   2.505 5.15 13.535 5.15 15.95 5.15} {
        apply $cut via1 $x $y
    }

    # Wire the switch gate
    apply $rect metal1 32.95 5.4 35.365 5.63
    apply $rect metal1 32.95 0.97 34.885 1.2
    apply $rect metal1 32.95 0.97 33.25 5.63
    apply $rect metal1 29.97 2.8 33.0 3.0
    apply $rect metal2 29.8 0.0 30.4 3.0

    # Strap the switch source and drain fingers
    foreach x {33.54 34.5 35.46} {
        apply $via via1 [expr {$x - 0.13}] 1.46 [expr {$x + 0.13}] 3.0
    }
    foreach x {34.02 34.98} {
        apply $via via1 [expr {$x - 0.13}] 3.6 [expr {$x + 0.13}] 5.14
    }
    apply $rect metal2 33.3 0.0 35.7 3.1
    apply $via via1 33.4 0.38 35.6 0.67
    apply $rect metal2 31.0 3.5 35.7 5.24
    apply $rect metal2 31.0 0.0 32.0 3.5

    # Take the Kelvin sense wires from the straps
    apply $rect metal2 35.7 3.5 41.8 3.7
    apply $rect metal2 35.7 2.9 41.8 3.1

    # Bring the long device drains down to their row partners
    apply $cut via1 20.335 17.63
    apply $rect metal2 16.48 17.5 20.465 17.76
    apply $cut via1 16.61 17.63
    apply $rect metal1 16.495 6.2 16.725 17.76
    apply $cut via1 20.335 15.42
    apply $rect metal2 17.62 15.29 20.465 15.55
    apply $cut via1 17.75 15.42
    apply $rect metal1 17.635 6.2 17.865 15.55
    apply $cut via1 20.335 10.63
    apply $rect metal2 12.19 10.5 20.465 10.76
    apply $cut via1 12.32 10.63
    apply $rect metal1 12.25 2.25 12.39 10.76
    apply $rect metal1 11.725 2.25 12.39 2.45
    apply $rect metal1 11.725 1.5 11.865 2.45

    # Bring TM down from the top plate
    # The landing must stay 1.2 um clear of the bottom plate, so it sits below the capacitor.
    apply $rect metal1 9.82 4.12 9.96 7.73
    apply $cut via1 9.89 7.6
    apply $rect metal2 9.6 7.47 10.2 8.3
    apply $cut via2 9.9 8.04 0.28
    apply $rect metal3 9.3 7.75 10.5 8.75
    apply $via via3 9.74 8.35 10.06 8.67
    apply $rect metal4 9.5 8.2 10.3 10.6

    # Route Y and SU in from the comparator side
    apply $rect metal2 30.4 5.05 30.6 7.5
    apply $rect metal2 30.4 7.3 41.8 7.5
    apply $rect metal1 30.63 4.57 30.77 9.33
    apply $cut via1 30.7 9.2
    apply $rect metal2 30.57 9.1 41.8 9.3

    # Route the bias gates of the long devices
    apply $cut via1 39.5 11.17
    apply $cut via1 39.5 13.42
    apply $rect metal2 39.37 11.04 39.63 13.55
    apply $rect metal2 39.37 12.1 41.8 12.3
    apply $cut via1 39.5 15.95
    apply $cut via1 39.5 18.17
    apply $rect metal2 39.37 15.82 39.63 18.3
    apply $rect metal2 39.37 16.9 41.8 17.1

    # Label the ports on the boundary
    apply $pin VDD 0.0 6.715 0.6 7.315
    apply $pin VSS 33.3 0.0 35.7 0.6
    apply $pin D 31.0 0.0 32.0 0.6
    apply $pin GATE 29.8 0.0 30.4 0.6
    apply $pin INN 41.2 2.5 41.8 3.1
    apply $pin INP 41.2 3.5 41.8 4.1
    apply $pin Y 41.2 7.1 41.8 7.7
    apply $pin SU 41.2 9.0 41.8 9.6
    apply $pin NB 41.2 11.9 41.8 12.5
    apply $pin PB 41.2 16.7 41.8 17.3

    units {*}$saved_units
    snap $saved_snap
}
