proc draw_pa_stage {outdir} {
    set drcstate [drc status]
    set unitstate [lindex [units] 0]
    drc off
    units microns
    cellname create pa_stage
    load pa_stage
    set paint {{layers x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        foreach layer $layers { paint $layer }
    }}
    # met2 + met3 with via2 cuts kept 0.1 inside, since the cut grid is global
    set strap {{x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint metal2
        paint metal3
        box [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        paint via2
    }}
    set stack {{vias x1 y1 x2 y2} {
        box [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        foreach layer {metal1 metal2 metal3 metal4} via {via1 via2 via3 {}} {
            paint $layer
            if {[lsearch $vias $via] < 0} break
        }
        box $x1 $y1 $x2 $y2
        foreach via $vias { paint $via }
    }}
    set place {{device name x y args} {
        box $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        select cell $name
    }}
    set label {{name layer x1 y1 x2 y2 {index 0}} {
        box $x1 $y1 $x2 $y2
        label $name c $layer
        if {$index} { port make $index }
    }}

    # Origins: CS main device, CG rows (pitch 10), Cf beyond the d strap
    set xc 52.5
    set yc 5.0
    set xg [expr {$xc + 0.14}]
    set y1 14.15
    set xf [expr {$xg + 43.3}]
    set yf 41.3
    set right [expr {$xf + 23.86}]

    # Strap widths follow the kit's limits at 90 C (2.8 mA/um average and
    # 6.1 rms on met1 and met2, 6.8 and 14.9 on met3). The stage draws up to
    # 20 mA average and rms (50 mA peak), and each strap has about twice the
    # capacity for its share

    # RF ground: 4 um of met2 + met3 (38 mA) under the CS sources
    apply $strap 33.0 0.0 95.0 4.0

    # CS: 80 unit fingers in one row with a tied-off nf 2 dummy at each end,
    # sharing its guard ring. All three are drawn as the replica draws them
    apply $place nfet_01v8 M1 $xc $yc w 3 l 0.15 nf 80
    apply $place nfet_01v8 Mdl [expr {$xc - 2.10}] $yc w 3 l 0.15 nf 2
    apply $place nfet_01v8 Mdr [expr {$xc + 39.54}] $yc w 3 l 0.15 nf 2
    foreach x1 [list [expr {$xc - 2.40}] [expr {$xc + 39.24}]] {
        set x2 [expr {$x1 + 2.70}]
        apply $paint metal1 $x1 2.5 $x2 [expr {$yc + 4.9}]
        apply $paint via1 [expr {$x1 + 0.1}] 2.7 [expr {$x2 - 0.1}] 3.8
        foreach ring [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
            apply $paint mcon [expr {$ring - 0.085}] [expr {$yc + 0.3}] \
                [expr {$ring + 0.085}] [expr {$yc + 4.3}]
        }
    }

    # CS drains (odd) rise to x, sources (even) drop to vss. Each via run
    # covers only the end where its strap leaves, so that drain and source
    # met2 never run side by side. Four cuts carry a finger pair's 0.5 mA
    for {set k 0} {$k <= 80} {incr k} {
        set x [expr {$xc + 0.57 + 0.48 * $k}]
        set x1 [expr {$x - 0.13}]
        set x2 [expr {$x + 0.13}]
        if {$k % 2} {
            apply $paint via1 $x1 [expr {$yc + 2.45}] $x2 [expr {$yc + 3.73}]
            apply $paint metal2 $x1 [expr {$yc + 2.45}] $x2 [expr {$yc + 5.3}]
            apply $paint {via1 via2} [expr {$x - 0.185}] [expr {$yc + 0.2}] \
                [expr {$x + 0.185}] [expr {$yc + 0.57}]
        } else {
            apply $paint via1 $x1 [expr {$yc + 0.85}] $x2 [expr {$yc + 2.13}]
            apply $paint metal2 $x1 3.9 $x2 [expr {$yc + 2.13}]
        }
    }

    # CS gate: both pad rows strapped on met1, joined by met3 rungs to the gi
    # bar. The gate carries only its charging current, a few mA at 2.45 GHz,
    # so the straps stay on the pad rows, off the guard ring, to save 9 fF
    apply $paint metal1 [expr {$xc + 0.665}] [expr {$yc + 0.1}] [expr {$xc + 38.7}] [expr {$yc + 0.625}]
    apply $paint metal1 [expr {$xc + 1.145}] [expr {$yc + 3.945}] [expr {$xc + 38.875}] [expr {$yc + 4.45}]
    apply $paint metal3 37.0 [expr {$yc + 0.1}] [expr {$xc + 38.8}] [expr {$yc + 0.65}]
    foreach k {8 24 40 56 72} {
        set x [expr {$xc + 0.57 + 0.48 * $k}]
        apply $paint {via1 via2} [expr {$x - 0.185}] [expr {$yc + 4.0}] [expr {$x + 0.185}] [expr {$yc + 4.37}]
        apply $paint metal3 [expr {$x - 0.2}] [expr {$yc + 0.1}] [expr {$x + 0.2}] [expr {$yc + 4.37}]
    }

    # CG: five rows of 48 fingers, each as wide as the CS row, with buses
    # shared by neighbouring rows: x under row 1, d over it, and so on.
    # Each row's drain met1 covers only the end its strap leaves from and
    # the source met1 the other end, and li over every gate (tied to its
    # pads) stands between drain and source li. Drain-to-source coupling
    # fell from 129 to 29 fF, and above 60 fF the stage's S22 passes 1
    # above 4.5 GHz (pa_sp.sp, tt)
    set xbus [list [expr {$yc + 5.2}] [expr {$y1 - 0.45}]]
    set dbus {}
    for {set row 0} {$row < 5} {incr row} {
        set y [expr {$y1 + 10.0 * $row}]
        set up [expr {$row % 2 == 0}]
        set dend [expr {$up ? "-40" : "+40"}]
        set xend [expr {$up ? "+40" : "-40"}]
        apply $place nfet_g5v0d10v5 M2_$row $xg $y w 5 l 0.5 nf 48 viasrc $dend viadrn $xend
        for {set k 0} {$k <= 48} {incr k} {
            set x [expr {$xg + 0.67 + 0.79 * $k}]
            set x1 [expr {$x - 0.13}]
            set x2 [expr {$x + 0.13}]
            if {($k % 2 == 1) == $up} {
                apply $paint via1 $x1 [expr {$y + 4.265}] $x2 [expr {$y + 5.865}]
                apply $paint metal2 $x1 [expr {$y + 4.265}] $x2 [expr {$y + 7.58}]
            } else {
                apply $paint via1 $x1 [expr {$y + 1.065}] $x2 [expr {$y + 2.665}]
                apply $paint metal2 $x1 [expr {$y - 0.65}] $x2 [expr {$y + 2.665}]
            }
        }
        for {set j 1} {$j <= 48} {incr j} {
            set x [expr {$xg + 0.275 + 0.79 * $j}]
            apply $paint locali [expr {$x - 0.085}] [expr {$y + 0.7}] [expr {$x + 0.085}] [expr {$y + 6.2}]
        }
        apply $paint metal1 [expr {$xg + 0.835}] [expr {$y - 0.2}] [expr {$xg + 40.8}] [expr {$y + 0.805}]
        apply $paint metal1 [expr {$xg + 1.625}] [expr {$y + 6.125}] [expr {$xg + 40.8}] [expr {$y + 7.13}]
        apply $paint mcon [expr {$xg - 0.085}] [expr {$y + 0.3}] [expr {$xg + 0.085}] [expr {$y + 6.6}]
        set bus [list [expr {$y + 7.38}] [expr {$y + 9.55}]]
        if {$row % 2} { lappend xbus {*}$bus } else { lappend dbus {*}$bus }
    }

    # Buses 2.17 um (21 mA) for two rows' 8 mA. The first x bus, 3.5 um
    # (34 mA), and the x strap on the left, 3.8 um (36 mA), carry the 16 mA
    # that rows 2 to 5 draw
    foreach {b1 b2} $xbus {
        apply $strap [expr {$xg - 3.6}] $b1 [expr {$xg + 38.8}] $b2
    }
    foreach {b1 b2} $dbus {
        apply $strap [expr {$xg + 1.1}] $b1 [expr {$xg + 39.6}] $b2
    }
    apply $strap [expr {$xg - 3.6}] [lindex $xbus 0] [expr {$xg + 0.2}] [lindex $xbus end]

    # d strap, 4 um of met3 (27 mA). Below Cf's plate it carries the 8 mA of
    # rows 1 and 2. It stays off met2 to keep its coupling to the vcas riser low
    apply $paint metal3 [expr {$xg + 39.3}] [lindex $dbus 0] $xf [lindex $dbus end]

    # vcas riser
    apply $paint metal1 [expr {$xg + 40.0}] 11.0 [expr {$xg + 40.8}] [expr {$y1 + 47.13}]
    apply $paint metal1 [expr {$xg + 40.0}] 11.0 $right 12.0

    # CG and Rf guard rings to vss, down to the left dummy
    apply $paint metal1 [expr {$xg - 0.3}] 9.0 [expr {$xg + 0.3}] 66.96

    # Feedback: Cf's bottom plate abuts the d strap, Rf lies along the top
    apply $place cap_mim_m3_1 Cf 0 0 w 22 l 22
    move to $xf $yf
    apply $place res_high_po_1p41 Rf 0 0 l 12
    rotate 90
    select cell Rf
    move to 56.0 64.3
    apply $stack {via1 via2 via3} 57.1 65.0 58.7 66.07
    apply $stack {via1 via2 via3} 71.1 65.0 72.7 66.07
    apply $paint metal4 71.0 64.6 [expr {$xf + 2.6}] 66.6
    apply $paint metal4 [expr {$xf + 0.6}] [expr {$yf + 20.7}] [expr {$xf + 2.6}] 66.6
    apply $paint mcon 56.18 64.7 56.35 66.9
    apply $paint metal1 [expr {$xg - 0.3}] 64.64 56.41 66.96

    # Input: Cin mirrored so that its bottom-plate contact faces the in pin
    apply $place cap_mim_m3_1 Cin 0 0 w 30 l 30 ny 2
    sideways
    select cell Cin
    move to 0 3.8
    apply $paint metal4 15.0 64.6 58.8 66.6

    # Rgs, then free room up to the CS for a gate clamp
    apply $place res_high_po_5p73 Rgs 0 0 l 0.51
    rotate 90
    select cell Rgs
    move to 33.5 4.4
    apply $paint metal4 20.0 5.6 36.3 10.6
    apply $stack {via1 via2 via3} 34.6 5.6 36.2 10.6
    apply $stack {via1 via2} 37.1 5.4 38.7 7.0
    apply $paint metal3 37.0 [expr {$yc + 0.1}] 38.8 7.1
    apply $paint mcon 34.0 4.58 39.3 4.75
    apply $paint metal1 33.9 2.8 39.4 4.81
    apply $paint via1 34.0 2.9 39.3 3.8

    # Ports, then the inner nets that benches probe
    apply $label in metal3 0.0 10.0 1.0 20.0 1
    apply $label g metal4 20.0 65.6 30.0 66.6 2
    apply $label d metal3 [expr {$right - 0.5}] 45.0 $right 60.0 3
    apply $label vcas metal1 [expr {$right - 1.0}] 11.0 $right 12.0 4
    apply $label vss metal2 60.0 0.0 80.0 1.0 5
    apply $label gi metal3 42.0 [expr {$yc + 0.1}] 44.0 [expr {$yc + 0.65}]
    apply $label x metal2 70.0 [expr {$yc + 6.0}] 72.0 [expr {$yc + 8.0}]

    select clear
    gds write $outdir/pa_stage.gds
    units $unitstate
    if {$drcstate} { drc on }
}
