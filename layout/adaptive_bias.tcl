proc draw_adaptive_bias {outdir} {
    load adaptive_bias -silent
    box values 0 0 0 0

    # helpers: a rectangle, a contact or stack of contacts centred on a point, a kit device centred on a point
    set rect {{layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}
    set cut {{layers x y {w 0.4} {h 0.4}} {
        box [expr {$x - $w / 2}]um [expr {$y - $h / 2}]um [expr {$x + $w / 2}]um [expr {$y + $h / 2}]um
        foreach layer $layers { paint $layer }
    }}
    set place {{name device x y parameters} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [format %.3fum [expr {$x - ($x2 - $x1) / 400.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 400.0}]]
        select clear
    }}
    set label {{text layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $text c $layer
    }}
    set via1 m2contact
    set m1_m3 {m2contact m3contact}

    # MIM row: top plates vc, s1, g, vg1
    apply $place Cvc cap_mim_m3_1 9.0 8.6 {w 15.6 l 15.6}
    apply $place Cs1 cap_mim_m3_1 29.0 8.6 {w 15.6 l 15.6}
    apply $place Cs cap_mim_m3_1 47.0 7.5 {w 11 l 11}
    apply $place CB cap_mim_m3_1 65.0 8.6 {w 15.6 l 15.6}

    # stage 1: Ml, M1 (CS unit fingers, kit defaults) under the cascode Mc; Mpc beside
    apply $place Ml nfet_01v8 29.0 21.5 {w 3 l 0.15}
    apply $place M1 nfet_01v8 29.0 27.5 {w 3 l 0.15 nf 2}
    apply $place Mc nfet_g5v0d10v5 29.0 35.5 {w 5 l 0.5 nf 2 viagb 100}
    apply $place Mpc pfet_g5v0d10v5 22.5 35.5 {w 1 l 0.5 viagt 100}
    apply $place Mpb pfet_g5v0d10v5 11.7 44.3 {w 0.42 l 20 viagt 100}

    # Magic reads each snake 2 to 3.4 um shorter than its segments add up to, and the shortfall jumps with the
    # grid parity of l, so the segment lengths were tuned until the extracted L is the schematic's within 0.03 %.
    apply $place R1 res_high_po_0p35 35.5 28.5 {w 0.35 l 14.63 snake 1 nx 7 viagb 100}
    apply $place R2 res_high_po_0p35 45.5 29.0 {w 0.35 l 17.08 snake 1 nx 11 viagb 100 viagt 100}
    apply $place R3 res_high_po_0p35 69.05 51.0 {w 0.35 l 13.815 snake 1 nx 11 viagb 100}
    apply $place Rg res_high_po_1p41 54.0 29.5 {w 1.41 l 16.2 viagb 100}
    apply $place RA res_high_po_1p41 58.0 26.0 {w 1.41 l 7.5 viagb 100}

    # return mirror, one finger each, Mno Mnd Mnd Mno
    foreach name {Mno_0 Mnd_0 Mnd_1 Mno_1} k {0 1 2 3} {
        apply $place $name nfet_01v8 [expr {62.48 + 2.96 * $k}] 25.0 {w 3 l 1 viagb 100}
    }

    # p-mirror row, common centroid M2 M2r Mpd M2r M2 in identical nf 4 units, a dummy unit at each end
    foreach name {Mdummy_0 M2_0 M2r_0 Mpd M2r_1 M2_1 Mdummy_1} k {0 1 2 3 4 5 6} {
        apply $place $name pfet_g5v0d10v5 [expr {14.025 + 7.45 * $k}] 52.0 {w 5 l 1 nf 4 viagt 100}
    }

    # supply rails
    apply $rect metal2 0 16.0 74.5 17.6
    apply $rect metal2 0 58.0 74.5 60.0
    # Via2 must keep 0.1 um off the MIM, so the vss bottom plates are joined above their top edge.
    foreach x {0.27 20.27 56.27} {
        apply $rect metal3 $x 16.5 [expr {$x + 17.46}] 17.5
        apply $rect m3contact [expr {$x + 0.4}] 16.8 [expr {$x + 17.06}] 17.3
    }

    # vss trunks: left (Mpb's gate) and beside stage 1 (Ml, M1, Mc bodies and Ml's source)
    apply $rect metal3 2.45 16.6 2.75 43.8
    apply $cut m3contact 2.6 16.8
    apply $rect metal1 2.3 43.4 2.9 43.885
    apply $cut $m1_m3 2.6 43.6
    apply $rect metal3 31.35 16.6 31.65 32.235
    apply $cut m3contact 31.5 16.8

    # Ml: drain s1 (left), source vss (right), gate vrep
    apply $cut viali 29.0 19.125 0.6 0.35
    apply $cut $via1 29.0 19.12 0.4 0.26
    apply $cut $via1 29.22 20.45 0.26 0.5
    apply $rect metal1 28.7 19.61 29.3 19.84
    apply $rect metal2 28.9 18.99 29.4 20.7
    apply $rect metal2 28.9 20.2 31.65 20.7
    apply $cut m3contact 31.5 20.45
    apply $cut $via1 28.78 22.45 0.26 0.5
    apply $rect metal1 27.4 23.16 29.145 23.39
    apply $cut $m1_m3 27.6 23.3
    apply $rect metal3 27.45 23.1 27.75 41.7
    apply $cut m3contact 27.6 41.45

    # M1: drain d1 (middle), sources s1, gate a through a loop on its right
    apply $cut viali 29.7 25.075 0.6 0.45
    apply $cut $via1 29.7 25.075 0.4 0.32
    apply $rect metal2 29.5 24.9 31.65 25.25
    apply $cut m3contact 31.5 25.075
    foreach x {28.52 29.48} { apply $cut $via1 $x 26.5 0.26 0.5 }
    apply $rect metal2 28.39 26.25 29.61 26.75
    apply $rect metal2 28.65 22.2 28.91 26.75
    apply $rect metal2 26.7 24.2 28.91 24.6
    apply $cut {m3contact via3} 26.9 24.4
    apply $rect metal3 26.7 24.05 27.1 24.75
    apply $rect metal4 26.6 15.9 27.2 24.6
    apply $cut $via1 29.0 28.4 0.26 0.5
    apply $rect metal2 28.87 28.15 29.13 33.8
    apply $rect metal1 29.095 29.16 30.63 29.39
    apply $rect metal1 30.4 25.61 30.63 29.39
    apply $rect metal1 28.615 25.61 30.63 25.84
    apply $cut $via1 30.515 26.2

    # a: M1's gate, R1 and R2 ends, Cs bottom plate
    apply $rect metal2 30.315 26.0 33.2 26.4
    apply $rect metal2 32.8 21.9 33.2 26.4
    apply $rect metal2 32.8 21.9 41.6 22.4
    apply $cut viali 33.01 22.2 0.35 1.0
    apply $cut $via1 33.01 22.15 0.32 0.4
    apply $cut viali 41.35 21.9 0.35 1.0
    apply $cut $m1_m3 41.35 22.15
    apply $rect metal3 41.05 13.0 41.65 22.35

    # Mc: sources d1, drain dp, gate vc; body to the trunk
    foreach x {28.21 29.79} { apply $cut $via1 $x 33.55 0.26 0.5 }
    apply $rect metal2 28.08 33.3 29.92 33.8
    apply $cut $via1 29.0 37.2 0.26 0.5
    apply $cut m3contact 29.0 37.2
    apply $rect metal3 28.85 37.0 29.15 52.95
    apply $rect metal1 30.435 31.92 31.7 32.15
    apply $cut $m1_m3 31.5 32.035

    # vc: Mc's gate line west to Mpc's well and source, Mpb's drain and Cvc
    apply $rect metal1 15.0 38.16 29.625 38.39
    apply $rect metal1 23.3 36.895 23.54 38.39
    apply $cut $via1 22.105 35.5 0.26 0.5
    apply $rect metal2 21.975 35.25 22.235 37.17
    apply $cut $via1 22.105 37.01 0.26 0.32
    apply $cut $m1_m3 21.85 38.27
    apply $rect metal3 21.7 38.07 22.0 44.5
    apply $cut $via1 21.845 44.3 0.26 0.32
    apply $cut m3contact 21.85 44.3
    apply $cut {m2contact m3contact via3} 15.3 38.27
    apply $rect metal3 15.1 37.92 15.5 38.62
    apply $rect metal4 15.0 15.9 15.6 38.47

    # Mpc: drain to the vss rail, gate to vrep
    apply $cut $via1 22.895 35.5 0.26 0.5
    apply $rect metal2 22.765 17.0 23.025 35.75
    apply $rect metal1 22.27 36.205 22.73 36.6
    apply $cut $via1 22.6 36.4 0.26 0.32
    apply $rect metal2 22.47 36.24 22.77 41.7

    # Mpb: source and well to vdd
    apply $cut $via1 1.555 44.3 0.26 0.32
    apply $rect metal2 1.4 44.14 1.71 45.9
    apply $rect metal2 0.9 45.3 22.5 45.9
    foreach x {3 7 11 15 19} { apply $cut $via1 $x 45.52 0.4 0.32 }
    apply $cut m3contact 1.2 45.6
    apply $rect metal3 1.0 45.4 1.4 59.5
    apply $cut m3contact 1.2 59.0

    # resistor bodies to vss, R2's far end to its own ring
    foreach {x y} {36.2 20.66 45.2 19.935 54.0 18.755 59.0 19.605} {
        apply $cut $via1 $x $y
        apply $rect metal2 [expr {$x - 0.2}] 17.0 [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    apply $cut viali 49.65 37.0 0.35 1.0
    apply $rect metal1 49.42 36.6 49.88 38.405

    # vrep: port track, R1 end, RA end
    apply $rect metal2 0 41.2 66.3 41.7
    apply $cut viali 37.99 34.8 0.35 1.0
    apply $cut $via1 37.99 34.8 0.32 0.4
    apply $cut m3contact 37.99 34.8
    apply $rect metal3 37.84 34.6 38.14 41.7
    apply $cut m3contact 37.99 41.45
    apply $cut $m1_m3 58.45 30.75
    apply $rect metal3 58.25 30.55 58.65 41.7
    apply $cut m3contact 58.45 41.45

    # g: Rg to the Cs top plate, port at the bottom edge
    apply $cut {m2contact m3contact via3} 53.8 20.4
    apply $rect metal3 53.6 20.05 54.0 20.75
    apply $rect metal4 51.0 20.1 54.0 20.7
    apply $rect metal4 51.0 12.4 51.6 20.7
    apply $rect metal4 45.7 0 46.3 2.6

    # vg1: track from the row to Rg, RA and CB
    apply $rect metal2 53.8 42.3 61.9 42.8
    apply $cut $m1_m3 54.0 38.6
    apply $rect metal3 53.85 38.4 54.15 42.8
    apply $cut m3contact 54.0 42.55
    apply $rect metal3 57.45 20.5 57.85 42.75
    apply $cut m3contact 57.65 42.55
    apply $cut $m1_m3 57.65 21.6
    apply $cut via3 57.65 20.7
    apply $rect metal4 57.35 15.9 57.95 20.9
    apply $rect metal3 61.45 42.3 61.75 50.75
    apply $cut m3contact 61.6 42.55
    apply $cut m3contact 61.6 50.5

    # return mirror: drains vrep (Mno) and nr (Mnd, diode), sources and rings vss
    apply $rect metal1 62.0 26.66 71.84 26.89
    apply $rect metal1 62.55 26.66 62.95 27.15
    foreach k {0 1 2 3} {
        set x [expr {62.48 + 2.96 * $k}]
        apply $cut $via1 [expr {$x + 0.645}] 23.8 0.26 0.5
        apply $cut $via1 $x 22.715
        if {$k == 1 || $k == 2} {
            apply $rect metal1 [expr {$x - 0.76}] 26.5 [expr {$x - 0.53}] 26.66
        } else {
            apply $cut $via1 [expr {$x - 0.645}] 24.65 0.26 0.5
        }
    }
    apply $rect metal2 61.0 22.5 72.84 24.1
    apply $rect metal2 72.4 17.0 72.8 22.6
    apply $rect metal2 61.7 24.4 70.85 24.9
    apply $cut m3contact 66.0 24.65
    apply $rect metal3 65.85 24.45 66.15 41.7
    apply $cut m3contact 66.0 41.45
    apply $cut $m1_m3 62.75 26.9
    apply $rect metal3 62.6 26.7 62.9 51.85
    apply $cut m3contact 62.75 51.6

    # R3: dp end to the row's dp strap, vdd end to the rail, ring to vss from the return mirror's strap
    apply $cut m3contact 71.6 23.3
    apply $rect metal3 71.45 23.1 71.75 43.725
    apply $cut $m1_m3 71.6 43.525
    apply $cut viali 64.9 45.0 0.35 1.0
    apply $cut $via1 64.9 45.0 0.32 0.4
    apply $rect metal2 64.7 44.8 65.1 52.95
    apply $cut viali 73.2 57.0 0.35 1.0
    apply $cut $via1 73.2 57.0 0.32 0.4
    apply $rect metal2 73.0 56.8 73.4 58.0

    # p-mirror row: sources and wells vdd, straps dp, nr, vg1; Mpd's drains tied to the common gate line.
    # The vdd plate stays off the gate line (dp) but for the fingers down to the sources.
    apply $rect metal2 10.3 55.2 62.45 58.0
    apply $rect metal1 19.06 54.705 53.69 54.935
    apply $rect metal2 25.5 52.45 65.1 52.95
    apply $rect metal2 25.5 51.35 62.95 51.85
    apply $rect metal2 18.0 50.25 61.9 50.75
    apply $cut m3contact 29.0 52.7
    foreach role {dummy vg1 nr dp nr vg1 dummy} k {0 1 2 3 4 5 6} {
        set x [expr {14.025 + 7.45 * $k}]
        foreach dx {-2 0 2} { apply $cut $via1 [expr {$x + $dx}] 55.51 0.4 0.32 }
        if {$role eq "dummy"} {
            # every terminal of a dummy to vdd
            apply $rect metal2 [expr {$x - 3.725}] 53.6 [expr {$x + 3.725}] 55.2
            apply $rect metal1 [expr {$x - 2.415}] 54.705 [expr {$x + 2.415}] 55.05
            foreach dx {-2.58 -1.29 0 1.29 2.58} { apply $cut $via1 [expr {$x + $dx}] 53.95 0.26 0.5 }
            foreach dx {-1.935 0 1.935} { apply $cut $via1 [expr {$x + $dx}] 54.875 0.4 0.3 }
            continue
        }
        foreach dx {-2.58 0 2.58} {
            apply $cut $via1 [expr {$x + $dx}] 53.95 0.26 0.5
            apply $rect metal2 [expr {$x + $dx - 0.2}] 53.7 [expr {$x + $dx + 0.2}] 55.2
        }
        set y [dict get {vg1 50.5 nr 51.6 dp 52.7} $role]
        foreach dx {-1.29 1.29} {
            apply $cut $via1 [expr {$x + $dx}] $y 0.26 0.5
            if {$role eq "dp"} {
                apply $rect metal1 [expr {$x + $dx - 0.115}] 54.5 [expr {$x + $dx + 0.115}] 54.705
            }
        }
    }

    # ports and probed nets
    apply $label g metal4 45.7 0 46.3 0.6
    apply $label vrep metal2 0 41.2 0.6 41.7
    apply $label vdd metal2 0 58.0 0.6 60.0
    apply $label vss metal2 0 16.0 0.6 17.6
    apply $label a metal2 36.5 21.9 37.1 22.4
    apply $label d1 metal2 28.87 30.5 29.13 31.0
    apply $label s1 metal2 28.39 26.25 28.9 26.75
    apply $label vg1 metal2 55.0 42.3 55.6 42.8
    apply $label dp metal2 40.0 52.45 40.6 52.95
    apply $label vc metal1 17.0 38.16 17.6 38.39

    select top cell
    gds write $outdir/adaptive_bias.gds
}
