proc draw_replica_mirror {outdir} {
    load replica_mirror -silent
    drc off

    set paint {apply {{layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}}
    # the device's abutment box goes at (x, y); returns the x of its centre
    set place {apply {{name device x y args} {
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        lassign [instance list abutment $name] x1 y1 x2 y2
        format %.3f [expr {($x1 + $x2) * [cif scale out] / 2}]
    }}}
    # via1 on every other source/drain strip from strip `first`, each on a met1 pad wide enough to enclose it
    set strips {apply {{centre fingers pitch first y1 y2} {
        for {set i $first} {$i <= $fingers} {incr i 2} {
            set x [expr {$centre + ($i - $fingers / 2.0) * $pitch}]
            box [format %.3fum [expr {$x - 0.16}]] [format %.3fum [expr {$y1 - 0.05}]] [format %.3fum [expr {$x + 0.16}]] [format %.3fum [expr {$y2 + 0.05}]]
            paint metal1
            box [format %.3fum [expr {$x - 0.13}]] [format %.3fum $y1] [format %.3fum [expr {$x + 0.13}]] [format %.3fum $y2]
            paint via1
        }
    }}}
    set label {apply {{name layer x y} {
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $name center $layer
    }}}

    # p mirror row: the halves of Mpo either side of Mpd, Mpn at the end, rings shared
    set mirror {w 12 l 2 viagt 100}
    set mpn  [{*}$place Mpn  pfet_g5v0d10v5  0.00 60 nf 1  {*}$mirror]
    set mpo1 [{*}$place Mpo1 pfet_g5v0d10v5  3.63 60 nf 21 {*}$mirror]
    set mpd  [{*}$place Mpd  pfet_g5v0d10v5 53.06 60 nf 3  {*}$mirror]
    set mpo2 [{*}$place Mpo2 pfet_g5v0d10v5 61.27 60 nf 21 {*}$mirror]

    # p cascodes
    set mfd  [{*}$place Mfd  pfet_g5v0d10v5 44.40 42 w 10 l 0.5 nf 4 viagt 100]
    set mpdc [{*}$place Mpdc pfet_g5v0d10v5 48.90 42 w 10 l 0.5 nf 6 viagt 100]

    # replica CG in the gain CG's 5 um finger
    set mcg [{*}$place Mcg nfet_g5v0d10v5 20 16 w 5 l 0.5 nf 25 viagb 100]

    # n mirror and the follower, 1 um apart: abutted thick-oxide rings break the HVNTM spacing
    set mns [{*}$place Mns nfet_g5v0d10v5  4.50 3 w 5 l 1 nf 2 viagb 100]
    set mnd [{*}$place Mnd nfet_g5v0d10v5  9.42 3 w 5 l 1 nf 1 viagb 100]
    set mnf [{*}$place Mnf nfet_g5v0d10v5 13.05 3 w 5 l 1 nf 5 viagb 100]
    set mf  [{*}$place Mf  nfet_g5v0d10v5 21.84 3 w 5 l 0.5 nf 2 viagb 100]

    # replica CS as the gain CS is drawn, a tied-off dummy of two unit fingers at each end
    {*}$place Mcs_dummy1 nfet_01v8 27.50 3 w 3 l 0.15 nf 2
    set mcs [{*}$place Mcs nfet_01v8 29.60 3 w 3 l 0.15 nf 8]
    {*}$place Mcs_dummy2 nfet_01v8 34.58 3 w 3 l 0.15 nf 2

    {*}$place Rb   res_high_po_1p41  0 3 w 1.41 l 40
    {*}$place Riso res_high_po_1p41 38 3 w 1.41 l 1

    # Cc: 2 x 2 units; the generator puts the array's centre 0.6 um below and left of the box
    {*}$place Cc cap_mim_m3_1 83.98 30.8 w 24.92 l 24.92 nx 2 ny 2

    # supply rails
    {*}$paint metal2 -0.5 74.05 111.0 75.55
    {*}$paint metal2 -0.5  0.80 111.0  3.00
    {*}$paint metal1  0.0 73.905 110.7 74.55
    {*}$paint via1    0.3 74.10 110.4 74.50
    {*}$paint metal1  0.0  2.60 40.54  3.20
    foreach {x1 x2} {0.10 2.44  27.50 36.68  38.10 40.44} {
        {*}$paint viali $x1 2.915 $x2 3.085
    }
    {*}$paint via1    0.3  2.64 40.2  2.96

    # p mirror straps: vdd, top (Mpo drains), pc (Mpd drain), nb (Mpn drain)
    {*}$paint metal2  0.3 69.5 110.4 71.5
    foreach centre [list $mpn $mpo1 $mpd $mpo2] fingers {1 21 3 21} {
        {*}$strips $centre $fingers 2.29 0 69.6 71.4
    }
    {*}$paint metal2  4.0 65.5 110.4 67.5
    {*}$strips $mpo1 21 2.29 1 65.6 67.4
    {*}$strips $mpo2 21 2.29 1 65.6 67.4
    {*}$paint metal2 53.4 62.0 61.0 63.5
    {*}$strips $mpd 3 2.29 1 62.1 63.4
    {*}$paint metal2  0.4 62.0  3.4 63.5
    {*}$strips $mpn 1 2.29 1 62.1 63.4
    foreach x {10.0 57.0 100.0} {
        {*}$paint metal3 $x 69.5 [expr {$x + 0.8}] 75.5
        {*}$paint via2   [expr {$x + 0.1}] 69.6 [expr {$x + 0.7}] 71.4
        {*}$paint via2   [expr {$x + 0.1}] 74.15 [expr {$x + 0.7}] 75.45
    }

    # pg: gate bar under the mirror row, down to Rb, across to Mpdc's drain
    {*}$paint metal1  0.615 60.475 109.865 60.805
    {*}$paint metal1  0.615 47.0 1.925 60.805
    {*}$paint metal2  0.615 56.95 52.1 57.85
    {*}$paint via1    0.7 57.05 1.85 57.75

    # p cascode straps: top and pc above, fg and pg below
    {*}$paint metal2 44.9 50.5 48.4 52.0
    {*}$strips $mfd 4 0.79 0 50.6 51.9
    {*}$paint metal2 49.4 50.5 54.5 52.0
    {*}$strips $mpdc 6 0.79 0 50.6 51.9
    {*}$paint metal2 45.7 44.0 47.6 45.5
    {*}$strips $mfd 4 0.79 1 44.1 45.4
    {*}$paint metal2 50.2 44.0 53.7 45.5
    {*}$strips $mpdc 6 0.79 1 44.1 45.4

    # p cascode gates (ibias), ring to vdd
    {*}$paint metal1 45.235 42.475 54.145 42.805
    {*}$paint metal1 44.6 53.905 54.78 54.5
    {*}$paint via1   49.6 53.95 50.4 54.45
    {*}$paint metal2 49.5 53.85 50.5 54.6
    {*}$paint via2   49.7 54.0 50.3 54.45
    {*}$paint metal3 49.6 53.85 50.4 71.5
    {*}$paint via2   49.7 69.6 50.3 71.4

    # verticals from the mirror row: pc, pg, top
    {*}$paint metal3 53.6 50.5 54.4 63.5
    {*}$paint via2   53.7 50.6 54.3 51.9
    {*}$paint via2   53.7 62.1 54.3 63.4
    {*}$paint metal3 51.3 44.0 52.1 57.8
    {*}$paint via2   51.4 44.1 52.0 45.4
    {*}$paint via2   51.4 57.05 52.0 57.75
    {*}$paint metal3 44.9 50.5 45.7 67.5
    {*}$paint via2   45.0 50.6 45.6 51.9
    {*}$paint via2   45.0 65.6 45.6 67.4
    {*}$paint metal3 38.6 20.2 39.6 67.5
    {*}$paint via2   38.7 20.3 39.5 21.4
    {*}$paint via2   38.7 65.6 39.5 67.4

    # ibias: port at Rb's foot, up the left edge, across to the cascode gates
    {*}$paint metal2 -0.5 4.0 1.9 5.4
    {*}$paint via1    0.7 4.05 1.85 5.35
    {*}$paint via2    0.8 4.1 1.7 5.3
    {*}$paint metal3  0.7 4.0 1.8 41.4
    {*}$paint metal2  0.7 40.6 53.6 41.4
    {*}$paint via2    0.8 40.7 1.7 41.3
    {*}$paint metal1 53.0 40.6 53.6 42.805
    {*}$paint via1   53.05 40.65 53.55 41.35

    # replica CG: rcs_d below, top above, gate (vcas) to the left edge, ring to vss
    {*}$paint metal2 20.5 17.4 40.6 18.7
    {*}$strips $mcg 25 0.79 0 17.5 18.6
    {*}$paint metal2 20.5 20.2 40.6 21.5
    {*}$strips $mcg 25 0.79 1 20.3 21.4
    {*}$paint metal1 20.835 22.125 40.255 22.455
    {*}$paint metal1 21.0 22.125 21.6 24.4
    {*}$paint via1   21.05 23.65 21.55 24.35
    {*}$paint metal2 -0.5 23.6 21.6 24.4
    {*}$paint metal1 20.2 15.885 40.9 16.4
    {*}$paint via1   26.0 15.95 27.0 16.35
    {*}$paint metal2 25.9 15.85 27.1 16.5
    {*}$paint via2   26.1 15.95 26.9 16.4
    {*}$paint metal3 26.0 1.0 27.0 16.5
    {*}$paint via2   26.1 1.1 26.9 2.9

    # n mirror: sources to vss, gates (nb) on the top bar, Mnd's drain onto it, nb down from Mpn
    {*}$paint metal2  5.0 4.2 19.1 5.4
    {*}$strips $mns 2 1.29 0 4.3 5.3
    {*}$strips $mnd 1 1.29 0 4.3 5.3
    {*}$strips $mnf 5 1.29 0 4.3 5.3
    {*}$paint metal2 12.0 3.0 12.8 4.2
    {*}$paint metal1  4.8 9.125 20.005 9.455
    {*}$paint metal1  2.5 8.95 4.8 9.455
    {*}$paint metal1 11.265 8.9 11.495 9.3
    {*}$paint via1    2.6 9.05 3.4 9.35
    {*}$paint metal2  2.5 8.95 3.5 9.6
    {*}$paint via2    2.6 9.05 3.4 9.45
    {*}$paint metal3  2.5 8.95 3.5 63.5
    {*}$paint via2    2.6 62.1 3.4 63.4

    # vri: Mnf drains, Mf sources, Mcs gate, Riso
    {*}$paint metal2 14.8 6.9 40.0 8.1
    {*}$strips $mnf 5 1.29 1 7.0 8.0
    {*}$strips $mf 2 0.79 0 7.0 8.0
    {*}$paint via1   38.8 7.0 39.7 8.0

    # fg: Mns drain, Mf gate, up to Mfd's drain, across to Cc
    {*}$paint metal2  6.2 5.8 6.72 11.4
    {*}$strips $mns 2 1.29 1 5.9 6.6
    {*}$paint metal1 22.675 9.125 23.925 9.455
    {*}$paint via1   23.0 9.16 23.6 9.42
    {*}$paint metal2 22.9 9.1 23.7 11.4
    {*}$paint metal2  6.2 10.6 54.3 11.4
    {*}$paint metal3 46.6 10.6 47.4 45.5
    {*}$paint via2   46.7 10.7 47.3 11.3
    {*}$paint via2   46.7 44.1 47.3 45.4
    {*}$paint metal3 52.9 10.6 54.3 11.6
    {*}$paint via2   53.0 10.7 54.2 11.3
    {*}$paint via3   53.0 10.7 54.2 11.5
    {*}$paint metal4 52.9 10.6 57.5 11.6

    # Mf drain to vdd
    {*}$paint metal2 22.9 4.2 23.9 6.4
    {*}$strips $mf 2 0.79 1 4.3 6.3
    {*}$paint via2   23.1 4.3 23.7 5.0
    {*}$paint metal3 23.0 4.2 23.8 71.5
    {*}$paint via2   23.1 69.6 23.7 71.4

    # replica CS: sources to vss, drains (rcs_d) up to Mcg, gate bars joined at the right
    {*}$paint metal2 29.95 4.0 34.25 4.9
    {*}$strips $mcs 8 0.48 0 4.1 4.8
    {*}$paint metal2 31.0 3.0 31.6 4.0
    {*}$paint metal2 30.4 5.5 33.8 6.5
    {*}$strips $mcs 8 0.48 1 5.6 6.4
    {*}$paint metal3 32.5 5.5 33.3 18.7
    {*}$paint via2   32.6 5.6 33.2 6.4
    {*}$paint via2   32.6 17.5 33.2 18.6
    {*}$paint metal1 30.745 6.945 34.63 7.3
    {*}$paint metal1 30.265 3.395 34.63 3.625
    {*}$paint metal1 34.33 3.395 34.63 7.3
    {*}$paint via1   31.6 6.99 32.4 7.25
    {*}$paint metal1 27.955 2.6 29.145 7.175
    {*}$paint metal1 35.035 2.6 36.225 7.175

    # vrep: Riso's foot, out through the bottom edge
    {*}$paint via1   38.7 4.2 39.85 5.6
    {*}$paint metal2 38.65 4.15 39.9 5.65
    {*}$paint via2   38.8 4.25 39.8 5.55
    {*}$paint metal3 38.7 -0.5 39.9 5.65

    # Cc: bottom plates joined and dropped onto vss, top plates joined above and fed from fg
    {*}$paint metal3 56.0 2.0 110.76 4.4
    {*}$paint via2   56.5 2.1 110.2 2.9
    {*}$paint metal4 57.0 57.1 108.0 58.0
    {*}$paint metal4 60.0 55.4 62.0 57.2
    {*}$paint metal4 90.0 55.4 92.0 57.2

    # ports and probed nets
    {*}$label vdd   metal2 55.0 74.8
    {*}$label vss   metal2 55.0 1.9
    {*}$label ibias metal2 -0.2 4.7
    {*}$label vcas  metal2 -0.2 24.0
    {*}$label vrep  metal3 39.3 -0.2
    {*}$label top   metal2 30.0 66.5
    {*}$label pg    metal2 20.0 57.4
    {*}$label nb    metal2 1.9 62.75
    {*}$label fg    metal2 30.0 11.0
    {*}$label vri   metal2 25.5 7.5
    {*}$label rcs_d metal2 31.0 6.0

    gds write $outdir/replica_mirror.gds
}
