# Aucab: the five leaves from the kit's device generators, and the macro aucab that places and wires them

# Coordinates are in um, rounded to the nanometre
proc um {value} {
    format %.3fum $value
}

proc rect {layers x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    foreach layer $layers { paint $layer }
}

# a w by h rectangle centred on (x, y)
proc cut {layers x y {w 0.4} {h 0.4}} {
    rect $layers [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# met2 and met3, with the via2 cuts kept 0.1 inside since Magic puts them on a global grid
proc strap {x1 y1 x2 y2} {
    rect {metal2 metal3} $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# vias from met1 up, each metal 0.1 beyond the cuts
proc stack {vias x1 y1 x2 y2} {
    set metals [lrange {metal1 metal2 metal3 metal4} 0 [llength $vias]]
    rect $metals [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $vias $x1 $y1 $x2 $y2
}

# via1 on every other source or drain strip from strip `first`, each on a met1 pad that encloses it
proc strips {centre fingers pitch first y1 y2} {
    for {set i $first} {$i <= $fingers} {incr i 2} {
        set x [expr {$centre + ($i - $fingers / 2.0) * $pitch}]
        rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.05}] [expr {$x + 0.16}] [expr {$y2 + 0.05}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# a kit device generated at the box (x, y), left selected
proc place {device name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
}

# the selected cell moved so that its bounding box is centred on (x, y). The box is in internal
# units, since the script keeps Magic's default units
proc centre {x y} {
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    move to [um [expr {$x - ($x2 - $x1) * $scale / 2}]] [um [expr {$y - ($y2 - $y1) * $scale / 2}]]
    select clear
}

# the x of the middle of a device's abutment box
proc middle {name} {
    lassign [instance list abutment $name] x1 y1 x2 y2
    format %.3f [expr {($x1 + $x2) * [cif scale out] / 2}]
}

# a label over a rectangle, and a port if it has an index
proc tag {name layer x1 y1 x2 y2 {index 0}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index} { port make $index }
}

proc draw_pa_stage {} {
    cellname create pa_stage
    load pa_stage

    # Origins: CS main device, CG rows (pitch 10), the d strap right of the
    # rows, the cg bus right of it, then Cvb, which stands on Rd along the
    # bottom edge, and the d bar over Cvb
    set xc 52.5
    set yc 5.0
    set xg [expr {$xc + 0.14}]
    set y1 14.15
    set xd [expr {$xg + 39.3}]
    set xq [expr {$xd + 10.8}]
    set xv [expr {$xq + 4.46}]
    set right [expr {$xv + 93.6}]
    set ycap 5.0
    set ybar [expr {$ycap + 67.5}]

    # Strap widths follow the kit's current limits at 90 C, from its
    # technology LEF: 2.8 mA/um average and 6.1 rms on met1 and met2, 6.8 and
    # 14.9 on met3 and met4, and per cut 0.36 mA on mcon, 0.29 on via1, 0.48
    # on via2 and via3. At +10 dBm (ff_cold) the stage draws 34.2 mA average,
    # 49.5 mA rms, and every strap carries its share at least 1.5 times over

    # RF ground: 4 um of met2 and met3 (38 mA) under the CS sources, on to
    # Rv's ring and Rd (below)

    # CS: 80 unit fingers in one row with a tied-off nf 2 dummy at each end,
    # sharing its guard ring. All three are drawn as the replica draws them
    place nfet_01v8 M1 $xc $yc w 3 l 0.15 nf 80
    place nfet_01v8 Mdl [expr {$xc - 2.10}] $yc w 3 l 0.15 nf 2
    place nfet_01v8 Mdr [expr {$xc + 39.54}] $yc w 3 l 0.15 nf 2
    foreach x1 [list [expr {$xc - 2.40}] [expr {$xc + 39.24}]] {
        set x2 [expr {$x1 + 2.70}]
        rect metal1 $x1 2.5 $x2 [expr {$yc + 4.9}]
        rect via1 [expr {$x1 + 0.1}] 2.7 [expr {$x2 - 0.1}] 3.8
        foreach ring [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
            rect mcon [expr {$ring - 0.085}] [expr {$yc + 0.3}] \
                [expr {$ring + 0.085}] [expr {$yc + 4.3}]
        }
    }

    # CS drains (odd strips) rise to x, sources (even) drop to vss, each
    # strip carrying a finger pair's 0.86 mA at +10 dBm. Each via run holds
    # six cuts at the end where its strip leaves; the runs overlap, and over
    # 1.24 um the strips run side by side 0.34 um wide. Beyond that only one
    # kind runs, 0.68 um wide, but beside a gate via stack (the five top
    # rungs and ten of the bottom row) a strip keeps 0.14 um from the stack
    # and widens on its far side instead
    set rungs {8 24 40 56 72}
    set stacks {5 13 21 29 37 45 53 61 69 77}
    for {set k 0} {$k <= 80} {incr k} {
        set x [expr {$xc + 0.57 + 0.48 * $k}]
        if {$k % 2} {
            set blockers $rungs
            lassign [list [expr {$yc + 2.91}] [expr {$yc + 3.86}] [expr {$yc + 4.51}] \
                [expr {$yc + 5.3}]] from pad_from pad_to to
            rect via1 [expr {$x - 0.13}] [expr {$yc + 1.81}] [expr {$x + 0.13}] [expr {$yc + 3.73}]
            rect metal2 [expr {$x - 0.17}] [expr {$yc + 1.81}] [expr {$x + 0.17}] $from
        } else {
            set blockers $stacks
            lassign [list 3.9 [expr {$yc + 0.06}] [expr {$yc + 0.71}] [expr {$yc + 1.67}]] \
                from pad_from pad_to to
            rect via1 [expr {$x - 0.13}] [expr {$yc + 0.85}] [expr {$x + 0.13}] [expr {$yc + 2.77}]
            rect metal2 [expr {$x - 0.17}] $to [expr {$x + 0.17}] [expr {$yc + 2.77}]
        }
        set west 0.34
        set east 0.34
        if {$k - 1 in $blockers} {
            set west 0.155
            set east 0.47
        } elseif {$k + 1 in $blockers} {
            set west 0.47
            set east 0.155
        }
        rect metal2 [expr {$x - 0.34}] $from [expr {$x + 0.34}] $pad_from
        rect metal2 [expr {$x - $west}] $pad_from [expr {$x + $east}] $pad_to
        rect metal2 [expr {$x - 0.34}] $pad_to [expr {$x + 0.34}] $to
    }
    foreach k $stacks {
        set x [expr {$xc + 0.57 + 0.48 * $k}]
        rect {via1 via2} [expr {$x - 0.185}] [expr {$yc + 0.2}] [expr {$x + 0.185}] [expr {$yc + 0.57}]
    }

    # CS gate: both pad rows strapped on met1, joined by met3 rungs to the gi
    # bar. The gate carries only its charging current, a few mA at 2.45 GHz,
    # so the straps stay on the pad rows, off the guard ring, to save 9 fF
    rect metal1 [expr {$xc + 0.665}] [expr {$yc + 0.1}] [expr {$xc + 38.7}] [expr {$yc + 0.625}]
    rect metal1 [expr {$xc + 1.145}] [expr {$yc + 3.945}] [expr {$xc + 38.875}] [expr {$yc + 4.45}]
    rect metal3 37.0 [expr {$yc + 0.1}] [expr {$xc + 38.8}] [expr {$yc + 0.65}]
    foreach k {8 24 40 56 72} {
        set x [expr {$xc + 0.57 + 0.48 * $k}]
        rect {via1 via2} [expr {$x - 0.185}] [expr {$yc + 4.0}] [expr {$x + 0.185}] [expr {$yc + 4.37}]
        rect metal3 [expr {$x - 0.2}] [expr {$yc + 0.1}] [expr {$x + 0.2}] [expr {$yc + 4.37}]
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
        place nfet_g5v0d10v5 M2_$row $xg $y w 5 l 0.5 nf 48 viasrc $dend viadrn $xend
        for {set k 0} {$k <= 48} {incr k} {
            set x [expr {$xg + 0.67 + 0.79 * $k}]
            set x1 [expr {$x - 0.13}]
            set x2 [expr {$x + 0.13}]
            if {($k % 2 == 1) == $up} {
                rect via1 $x1 [expr {$y + 4.265}] $x2 [expr {$y + 5.865}]
                rect metal2 $x1 [expr {$y + 4.265}] $x2 [expr {$y + 7.58}]
            } else {
                rect via1 $x1 [expr {$y + 1.065}] $x2 [expr {$y + 2.665}]
                rect metal2 $x1 [expr {$y - 0.65}] $x2 [expr {$y + 2.665}]
            }
        }
        for {set j 1} {$j <= 48} {incr j} {
            set x [expr {$xg + 0.275 + 0.79 * $j}]
            rect locali [expr {$x - 0.085}] [expr {$y + 0.7}] [expr {$x + 0.085}] [expr {$y + 6.2}]
        }
        rect metal1 [expr {$xg + 0.835}] [expr {$y - 0.2}] [expr {$xg + 40.8}] [expr {$y + 0.805}]
        rect metal1 [expr {$xg + 1.625}] [expr {$y + 6.125}] [expr {$xg + 40.8}] [expr {$y + 7.13}]
        rect metal1 [expr {$xg + 40.0}] [expr {$y + 0.0}] [expr {$xd + 5.0}] [expr {$y + 0.5}]
        rect metal1 [expr {$xg + 40.0}] [expr {$y + 6.43}] [expr {$xd + 5.0}] [expr {$y + 6.93}]
        rect metal1 [expr {$xd + 4.5}] [expr {$y - 0.2}] [expr {$xq + 4.0}] [expr {$y + 0.805}]
        rect metal1 [expr {$xd + 4.5}] [expr {$y + 6.125}] [expr {$xq + 4.0}] [expr {$y + 7.13}]
        rect mcon [expr {$xg - 0.085}] [expr {$y + 0.3}] [expr {$xg + 0.085}] [expr {$y + 6.6}]
        set bus [list [expr {$y + 7.38}] [expr {$y + 9.55}]]
        if {$row % 2} { lappend xbus {*}$bus } else { lappend dbus {*}$bus }
    }

    # Buses 2.17 um of met2 and met3 (21 mA) for two rows' 13.7 mA. The
    # first x bus and the x strap on the left carry the 27.4 mA of rows 2 to
    # 5, so they take met4 as well (57 and 55 mA). The other buses stay off
    # met4: its fringe reaches the gate straps and the other kind of strip in
    # the rows, and met4 on every bus raised d to cg by 3.5 fF and d to x by 4
    foreach {b1 b2} $xbus {
        strap [expr {$xg - 3.6}] $b1 [expr {$xg + 38.8}] $b2
    }
    foreach {b1 b2} $dbus {
        strap [expr {$xg + 1.1}] $b1 [expr {$xg + 39.6}] $b2
    }
    strap [expr {$xg - 3.6}] [lindex $xbus 0] [expr {$xg + 0.2}] [lindex $xbus end]
    rect metal4 [expr {$xg - 3.6}] [lindex $xbus 0] [expr {$xg + 38.8}] [lindex $xbus 1]
    rect via3 [expr {$xg - 3.5}] [expr {[lindex $xbus 0] + 0.1}] [expr {$xg + 38.7}] [expr {[lindex $xbus 1] - 0.1}]
    rect metal4 [expr {$xg - 3.6}] [lindex $xbus 0] [expr {$xg - 0.8}] [lindex $xbus end]
    rect via3 [expr {$xg - 3.5}] [expr {[lindex $xbus 1] + 0.5}] [expr {$xg - 0.9}] [expr {[lindex $xbus end] - 0.1}]

    # d strap up the right end of the rows on met3 (27 mA for rows 1 and 2),
    # with met4 from the second d bus up (48 mA for the 27.4 mA of rows 1 to
    # 4) and 6 um wide above the rows, then the d bar on met3 and met4 along
    # the top of Cvb to the d pin (75 mA for 34.2 mA). It stays off met1 and
    # met2, over which the gate straps pass to the cg bus, and its met4 keeps
    # 0.4 um from Cf's bottom-plate contact. Via3 fields stay apart from the
    # buses' stacked via2 and via3, since Magic cuts them on another grid
    set top [expr {$ybar + 5.5}]
    rect metal3 $xd [lindex $dbus 0] [expr {$xd + 4.0}] $top
    rect metal3 $xd 64.0 [expr {$xd + 6.0}] $top
    rect metal3 $xd $ybar $right $top
    rect metal4 $xd [lindex $dbus 2] [expr {$xd + 3.0}] 66.0
    rect metal4 [expr {$xd + 0.42}] 64.0 [expr {$xd + 6.0}] $top
    rect metal4 [expr {$xd + 0.42}] $ybar $right $top
    rect via3 [expr {$xd + 0.6}] [expr {[lindex $dbus 2] + 0.1}] [expr {$xd + 2.9}] 61.4
    rect via3 [expr {$xd + 0.6}] 64.1 [expr {$xd + 5.5}] [expr {$top - 0.1}]
    rect via3 [expr {$xd + 6.0}] [expr {$ybar + 0.1}] [expr {$right - 0.1}] [expr {$top - 0.1}]

    # cg bus: the ten gate straps run on under the d strap, 0.5 um wide
    # there, to a bus on met1 to met4, which meets the top plates of Cvb over
    # its whole height. The bus stands 6.8 um clear of the d strap, so that d
    # to cg stays at the 171 fF that d to vcas was
    set ybus1 [expr {$y1 - 0.2}]
    set ybus2 [expr {$y1 + 47.13}]
    rect metal1 $xq $ybus1 [expr {$xq + 4.0}] $ybus2
    rect metal2 $xq 8.05 [expr {$xq + 4.0}] $ybus2
    rect via1 [expr {$xq + 0.1}] [expr {$ybus1 + 0.1}] [expr {$xq + 3.9}] [expr {$ybus2 - 0.1}]
    rect {metal3 metal4} [expr {$xq + 1.26}] $ybus1 [expr {$xq + 3.0}] $ybus2
    rect via2 [expr {$xq + 1.36}] [expr {$ybus1 + 0.1}] [expr {$xq + 2.9}] [expr {$ybus2 - 0.1}]
    rect via3 [expr {$xq + 1.36}] [expr {$ybus1 + 0.1}] [expr {$xq + 2.9}] [expr {$ybus2 - 0.1}]
    rect metal4 [expr {$xq + 1.26}] $ybus1 [expr {$xv + 0.5}] $ybus2

    # li under the bus and the gate straps, tied to vb at the top of the bus.
    # Whatever cg couples to vss bypasses Rd, and the li takes the bus's and
    # straps' 18 fF to the substrate over to vb without adding to cg to d
    rect locali [expr {$xd + 0.46}] 11.0 [expr {$xv - 0.2}] 62.8
    rect {metal1 metal2} [expr {$xq + 0.2}] 61.7 [expr {$xq + 3.9}] 62.6
    rect metal3 [expr {$xq + 0.1}] 61.7 $xv [expr {$ycap + 64.92}]
    rect {mcon via1 via2} [expr {$xq + 0.3}] 61.8 [expr {$xq + 3.8}] 62.5

    # Cvb: six units in two rows right of the cg bus. Each unit turns its
    # bottom-plate contact outwards (down in the bottom row, up in the top
    # one), so that the top plates meet across the gaps and join on met4
    # into one plate, and the bottom plates join on met3 into vb, which
    # reaches down over Rd's upper heads
    foreach k {0 1 2 3 4 5} {
        set row [expr {$k / 3}]
        place cap_mim_m3_1 Cvb_$k 0 0 w 30 l 30
        rotate [expr {$row ? 270 : 90}]
        select cell Cvb_$k
        move to [um [expr {$xv + 31.6 * ($k % 3)}]] [um [expr {$ycap + 33.06 * $row}]]
    }
    rect metal3 $xv 3.6 $right [expr {$ycap + 64.92}]
    rect metal4 [expr {$xv + 0.395}] [expr {$ycap + 1.855}] [expr {$right - 0.395}] [expr {$ycap + 63.065}]

    # Rd: ten units side by side in one ring along the bottom edge, under
    # the bottom-plate contacts of Cvb, since the kit's deck allows no poly,
    # li or met1 under capm. The lower heads join the RF ground bar (met1 to
    # met3, 3.2 um, about 0.2 ohm), whose met3 keeps the 0.4 um of wide
    # metal from vb's. The upper heads rise to vb on met2, with via2 0.36 um
    # below capm
    set xr [expr {$xv + 0.4}]
    set yr 0.5
    place res_high_po_5p73 Rd $xr $yr l 0.51 nx 10
    set xend [expr {$xr + 62.165}]
    set yvss [expr {$yr + 2.67}]
    rect mcon [expr {$xr + 0.5}] [expr {$yr - 0.085}] [expr {$xr + 62.2}] [expr {$yr + 0.085}]
    rect metal1 [expr {$xq - 2.6}] 0.0 $xend $yvss
    rect metal2 [expr {$xq + 3.6}] 0.0 $xend $yvss
    rect metal3 [expr {$xq - 1.0}] 0.0 $xend $yvss
    rect metal3 [expr {$xq - 1.0}] 0.0 [expr {$xv - 0.45}] 4.0
    rect via1 [expr {$xq - 2.5}] 0.1 [expr {$xq - 0.8}] 2.7
    rect via1 [expr {$xq + 3.7}] 0.1 [expr {$xend - 0.1}] [expr {$yvss - 0.1}]
    rect via2 [expr {$xq + 3.7}] 0.1 [expr {$xend - 0.1}] [expr {$yvss - 0.1}]
    rect metal1 [expr {$xr + 0.585}] [expr {$yr + 3.13}] $xend [expr {$yr + 5.175}]
    rect metal2 [expr {$xr + 0.585}] [expr {$yr + 3.13}] $xend [expr {$ycap + 1.4}]
    rect via1 [expr {$xr + 0.685}] [expr {$yr + 3.23}] [expr {$xend - 0.1}] [expr {$yr + 5.075}]
    rect via2 [expr {$xr + 0.685}] [expr {$yr + 3.23}] [expr {$xend - 0.1}] [expr {$ycap + 1.3}]

    # Rv below the cg bus: its upper end on the bus, its lower end down to the
    # vcas pin on met2, under the RF ground bar to Rd. Its ring goes to the
    # RF ground strap
    place res_high_po_5p73 Rv [expr {$xq - 2.935}] 4.865 l 0.51
    rect via1 [expr {$xq + 0.16}] 8.2 [expr {$xq + 3.16}] 9.84
    rect metal2 [expr {$xq + 1.76}] 0 [expr {$xq + 3.26}] 7.6
    rect via1 [expr {$xq + 1.76}] 5.7 [expr {$xq + 3.26}] 7.33
    rect mcon [expr {$xq - 2.5}] 4.78 [expr {$xq - 0.8}] 4.95
    rect metal1 [expr {$xq - 2.6}] 2.8 [expr {$xq - 0.7}] 5.01
    rect via1 [expr {$xq - 2.5}] 2.9 [expr {$xq - 0.8}] 3.8
    strap 33.0 0.0 [expr {$xq - 0.5}] 4.0

    # CG and Rf guard rings to vss, down to the left dummy
    rect metal1 [expr {$xg - 0.3}] 9.0 [expr {$xg + 0.3}] 66.96

    # Feedback: Rf lies along the top of the rows, and Cf stands above it
    # with its bottom plate on the top of the d strap
    place cap_mim_m3_1 Cf 0 0 w 22 l 22
    move to [um [expr {$xd - 23.86}]] 67.5um
    place res_high_po_1p41 Rf 0 0 l 12
    rotate 90
    select cell Rf
    move to 56.0um 64.3um
    stack {via1 via2 via3} 57.1 65.0 58.7 66.07
    stack {via1 via2 via3} 71.1 65.0 72.7 66.07
    rect metal4 71.0 64.9 72.8 68.0
    rect mcon 56.18 64.7 56.35 66.9
    rect metal1 [expr {$xg - 0.3}] 64.64 56.41 66.96

    # Input: Cin mirrored so that its bottom-plate contact faces the in pin
    place cap_mim_m3_1 Cin 0 0 w 30 l 30 ny 2
    sideways
    select cell Cin
    move to 0um 3.8um
    rect metal4 15.0 64.6 58.8 66.6

    # Rgs and Rgs2 in parallel, stacked with their g ends on the left. The
    # rings stand 0.27 um apart, joined on li, as the resistor implants
    # must keep 0.84 um between them (rpm.2)
    foreach name {Rgs Rgs2} y {4.4 11.7} {
        place res_high_po_5p73 $name 0 0 l 0.51
        rotate 90
        select cell $name
        move to 33.5um [um $y]
        stack {via1 via2 via3} 34.6 [expr {$y + 1.2}] 36.2 [expr {$y + 6.2}]
        stack {via1 via2} 37.1 [expr {$y + 1.0}] 38.7 [expr {$y + 2.6}]
    }
    rect locali 33.68 11.5 39.65 12.1
    rect metal4 20.0 5.6 36.3 10.6
    rect metal4 34.5 5.6 36.3 17.9
    rect metal3 37.0 [expr {$yc + 0.1}] 38.8 14.4
    rect mcon 34.0 4.58 39.3 4.75
    rect metal1 33.9 2.8 39.4 4.81
    rect via1 34.0 2.9 39.3 3.8

    # Gate clamp in its own column left of Cin, 50 um from x and d. Mcp
    # and Mcn share one ring, and each device's drains (odd strips) are tied
    # to its gate bars. The vss strap, which runs under Cin to the RF
    # ground, and the k bar are 3 and 2 um wide (18 and 12 mA rms on met2
    # alone) for the clamp's 10 mA peak
    set xclamp -19.92
    set yclamp 3.6
    strap [expr {$xclamp - 0.6}] 0.0 33.0 3.0
    place nfet_01v8 Mcp $xclamp $yclamp w 3 l 0.15 nf 16
    place nfet_01v8 Mcn [expr {$xclamp + 8.82}] $yclamp w 3 l 0.15 nf 16
    foreach device {Mcp Mcn} x0 [list $xclamp [expr {$xclamp + 8.82}]] {
        rect metal1 [expr {$x0 + 0.6}] [expr {$yclamp + 0.1}] [expr {$x0 + 8.0}] [expr {$yclamp + 0.625}]
        rect metal1 [expr {$x0 + 0.6}] [expr {$yclamp + 3.945}] [expr {$x0 + 8.0}] [expr {$yclamp + 4.45}]
        # k strips rise to the k bar, vss strips drop to the strap
        for {set k 0} {$k <= 16} {incr k} {
            set x [expr {$x0 + 0.57 + 0.48 * $k}]
            set x1 [expr {$x - 0.13}]
            set x2 [expr {$x + 0.13}]
            set gate [expr {$k % 2}]
            if {$gate == ($device eq "Mcp")} {
                rect via1 $x1 [expr {$yclamp + 2.45}] $x2 [expr {$yclamp + 3.73}]
                rect metal2 $x1 [expr {$gate ? $yclamp + 0.2 : $yclamp + 2.45}] $x2 [expr {$yclamp + 5.3}]
            } else {
                rect via1 $x1 [expr {$yclamp + 0.85}] $x2 [expr {$yclamp + 2.13}]
                rect metal2 $x1 2.9 $x2 [expr {$gate ? $yclamp + 4.37 : $yclamp + 2.13}]
            }
            if {$gate} {
                rect via1 $x1 [expr {$yclamp + 0.2}] $x2 [expr {$yclamp + 0.57}]
                rect via1 $x1 [expr {$yclamp + 4.0}] $x2 [expr {$yclamp + 4.37}]
            }
        }
    }
    # Ring ties at both ends, then the k bar
    foreach x [list $xclamp [expr {$xclamp + 17.64}]] {
        rect mcon [expr {$x - 0.085}] [expr {$yclamp + 0.3}] [expr {$x + 0.085}] [expr {$yclamp + 4.3}]
        rect metal1 [expr {$x - 0.2}] 2.1 [expr {$x + 0.2}] [expr {$yclamp + 4.3}]
        rect via1 [expr {$x - 0.13}] 2.2 [expr {$x + 0.13}] 2.8
    }
    strap [expr {$xclamp + 0.3}] [expr {$yclamp + 5.0}] [expr {$xclamp + 17.3}] [expr {$yclamp + 7.0}]

    # Ccl stands on the k bar with its bottom-plate contact down. g reaches
    # its top plate on met5, over the in contact of Cin. The via4 pads stay
    # off both MIMs, since via4 over a MIM breaks up its via3 contact: on
    # the left in the gap beside Ccl, on the right between Cin's two units
    place cap_mim_m3_1 Ccl 0 0 w 30 l 30
    rotate 90
    select cell Ccl
    move to [um -32.4] [um [expr {$yclamp + 6.5}]]
    rect metal4 -2.6 33.4 -0.4 36.6
    rect via4 -1.7 33.6 -0.52 36.4
    rect metal4 1.8 34.3 5.0 36.5
    rect via4 2.0 34.81 4.8 35.99
    rect metal5 -1.92 33.4 5.0 36.6

    # in, 4 um (27 mA rms) for the drive, out to the left edge above Ccl
    rect metal3 -32.4 48.0 0.5 52.0

    # Ports, then the inner nets that benches probe
    tag in metal3 -32.4 48.0 -31.4 52.0 1
    rect metal4 24.0 66.6 26.0 89.9
    tag g metal4 24.0 89.4 26.0 89.9 2
    tag d metal3 [expr {$right - 0.5}] $ybar $right $top 3
    tag vcas metal2 [expr {$xq + 1.76}] 0.0 [expr {$xq + 3.26}] 0.5 4
    tag vss metal2 60.0 0.0 80.0 1.0 5
    tag cg metal2 [expr {$xq + 0.2}] 30.0 [expr {$xq + 1.2}] 31.0
    tag gi metal3 42.0 [expr {$yc + 0.1}] 44.0 [expr {$yc + 0.65}]
    tag x metal2 70.0 [expr {$yc + 6.0}] 72.0 [expr {$yc + 8.0}]
    tag k metal3 -12.0 [expr {$yclamp + 5.2}] -10.0 [expr {$yclamp + 6.8}]

    select clear
}

proc draw_adaptive_bias {} {
    load adaptive_bias -silent
    box values 0 0 0 0

    # MIM row: top plates vc, s1, g, vg1
    place cap_mim_m3_1 Cvc 0 0 w 15.6 l 15.6
    centre 9.0 8.6
    place cap_mim_m3_1 Cs1 0 0 w 15.6 l 15.6
    centre 29.0 8.6
    place cap_mim_m3_1 Cs 0 0 w 11 l 11
    centre 47.0 7.5
    place cap_mim_m3_1 CB 0 0 w 15.6 l 15.6
    centre 65.0 8.6

    # stage 1: Ml, M1 (CS unit fingers, kit defaults) under the cascode Mc; Mpc beside
    place nfet_01v8 Ml 0 0 w 3 l 0.15
    centre 29.0 21.5
    place nfet_01v8 M1 0 0 w 3 l 0.15 nf 2
    centre 29.0 27.5
    place nfet_g5v0d10v5 Mc 0 0 w 5 l 0.5 nf 2 viagb 100
    centre 29.0 35.5
    place pfet_g5v0d10v5 Mpc 0 0 w 1 l 0.5 viagt 100
    centre 22.5 35.5
    place pfet_g5v0d10v5 Mpb 0 0 w 0.42 l 20 viagt 100
    centre 11.7 44.3

    # shutdown: en's inverter under Mpb, Mgo above RA
    place nfet_g5v0d10v5 Min 0 0 w 1 l 0.5 viagb 100
    centre 7.0 21.2
    place pfet_g5v0d10v5 Mip 0 0 w 2 l 0.5 viagt 100
    centre 7.0 29.0
    place nfet_g5v0d10v5 Mgo 0 0 w 1 l 0.5 viagb 100
    centre 60.6 37.5

    # Magic reads each snake 2 to 3.4 um shorter than its segments add up to, and the shortfall jumps with the
    # grid parity of l, so the segment lengths were tuned until the extracted L is the schematic's within 0.03 %.
    place res_high_po_0p35 R1 0 0 w 0.35 l 14.63 snake 1 nx 7 viagb 100
    centre 35.5 28.5
    place res_high_po_0p35 R2 0 0 w 0.35 l 17.08 snake 1 nx 11 viagb 100 viagt 100
    centre 45.5 29.0
    place res_high_po_0p35 R3 0 0 w 0.35 l 13.815 snake 1 nx 11 viagb 100
    centre 69.05 51.0
    place res_high_po_1p41 Rg 0 0 w 1.41 l 16.2 viagb 100
    centre 54.0 29.5
    place res_high_po_1p41 RA 0 0 w 1.41 l 7.5 viagb 100
    centre 58.0 26.0

    # return mirror, one finger each, Mno Mnd Mnd Mno
    foreach name {Mno_0 Mnd_0 Mnd_1 Mno_1} k {0 1 2 3} {
        place nfet_01v8 $name 0 0 w 3 l 1 viagb 100
        centre [expr {62.48 + 2.96 * $k}] 25.0
    }

    # p-mirror row, common centroid M2 M2r Mpd M2r M2 in identical nf 4 units, a dummy unit at each end
    foreach name {Mdummy_0 M2_0 M2r_0 Mpd M2r_1 M2_1 Mdummy_1} k {0 1 2 3 4 5 6} {
        place pfet_g5v0d10v5 $name 0 0 w 5 l 1 nf 4 viagt 100
        centre [expr {14.025 + 7.45 * $k}] 52.0
    }

    # supply rails
    rect metal2 0 16.0 74.5 17.6
    rect metal2 0 58.0 74.5 60.0
    # Via2 must keep 0.1 um off the MIM, so the vss bottom plates are joined above their top edge.
    foreach x {0.27 20.27 56.27} {
        rect metal3 $x 16.5 [expr {$x + 17.46}] 17.5
        rect via2 [expr {$x + 0.4}] 16.8 [expr {$x + 17.06}] 17.3
    }

    # vss trunk beside stage 1 (Ml, M1, Mc bodies and Ml's source)
    rect metal3 31.35 16.6 31.65 32.235
    cut via2 31.5 16.8

    # Ml: drain s1 (left), source vss (right), gate vrep
    cut mcon 29.0 19.125 0.6 0.35
    cut via1 29.0 19.12 0.4 0.26
    cut via1 29.22 20.45 0.26 0.5
    rect metal1 28.7 19.61 29.3 19.84
    rect metal2 28.9 18.99 29.4 20.7
    rect metal2 28.9 20.2 31.65 20.7
    cut via2 31.5 20.45
    cut via1 28.78 22.45 0.26 0.5
    rect metal1 27.4 23.16 29.145 23.39
    cut {via1 via2} 27.6 23.3
    rect metal3 27.45 23.1 27.75 41.7
    cut via2 27.6 41.45

    # M1: drain d1 (middle), sources s1, gate a through a loop on its right
    cut mcon 29.7 25.075 0.6 0.45
    cut via1 29.7 25.075 0.4 0.32
    rect metal2 29.5 24.9 31.65 25.25
    cut via2 31.5 25.075
    foreach x {28.52 29.48} { cut via1 $x 26.5 0.26 0.5 }
    rect metal2 28.39 26.25 29.61 26.75
    rect metal2 28.65 22.2 28.91 26.75
    rect metal2 26.7 24.2 28.91 24.6
    cut {via2 via3} 26.9 24.4
    rect metal3 26.7 24.05 27.1 24.75
    rect metal4 26.6 15.9 27.2 24.6
    cut via1 29.0 28.4 0.26 0.5
    rect metal2 28.87 28.15 29.13 33.8
    rect metal1 29.095 29.16 30.63 29.39
    rect metal1 30.4 25.61 30.63 29.39
    rect metal1 28.615 25.61 30.63 25.84
    cut via1 30.515 26.2

    # a: M1's gate, R1 and R2 ends, Cs bottom plate
    rect metal2 30.315 26.0 33.2 26.4
    rect metal2 32.8 21.9 33.2 26.4
    rect metal2 32.8 21.9 41.6 22.4
    cut mcon 33.01 22.2 0.35 1.0
    cut via1 33.01 22.15 0.32 0.4
    cut mcon 41.35 21.9 0.35 1.0
    cut {via1 via2} 41.35 22.15
    rect metal3 41.05 13.0 41.65 22.35

    # Mc: sources d1, drain dp, gate vc; body to the trunk
    foreach x {28.21 29.79} { cut via1 $x 33.55 0.26 0.5 }
    rect metal2 28.08 33.3 29.92 33.8
    cut via1 29.0 37.2 0.26 0.5
    cut via2 29.0 37.2
    rect metal3 28.85 37.0 29.15 52.95
    rect metal1 30.435 31.92 31.7 32.15
    cut {via1 via2} 31.5 32.035

    # vc: Mc's gate line west to Mpc's well and source, Mpb's drain and Cvc
    rect metal1 15.0 38.16 29.625 38.39
    rect metal1 23.3 36.895 23.54 38.39
    cut via1 22.105 35.5 0.26 0.5
    rect metal2 21.975 35.25 22.235 37.17
    cut via1 22.105 37.01 0.26 0.32
    cut {via1 via2} 21.85 38.27
    rect metal3 21.7 38.07 22.0 44.5
    cut via1 21.845 44.3 0.26 0.32
    cut via2 21.85 44.3
    cut {via1 via2 via3} 15.3 38.27
    rect metal3 15.1 37.92 15.5 38.62
    rect metal4 15.0 15.9 15.6 38.47

    # Mpc: drain to the vss rail, gate to vrep
    cut via1 22.895 35.5 0.26 0.5
    rect metal2 22.765 17.0 23.025 35.75
    rect metal1 22.27 36.205 22.73 36.6
    cut via1 22.6 36.4 0.26 0.32
    rect metal2 22.47 36.24 22.77 41.7

    # Mpb: source and well to vdd
    cut via1 1.555 44.3 0.26 0.32
    rect metal2 1.4 44.14 1.71 45.9
    rect metal2 0.9 45.3 22.5 45.9
    foreach x {3 7 11 15 19} { cut via1 $x 45.52 0.4 0.32 }
    cut via2 1.2 45.6
    rect metal3 1.0 45.4 1.4 59.5
    cut via2 1.2 59.0

    # en's inverter: gates en from the port, drains enb, Min's source and ring to the vss rail,
    # Mip's source and well to Mpb's vdd strap
    rect metal2 0 24.25 5.5 24.75
    cut via1 5.3 24.5
    rect metal1 5.1 24.3 6.77 24.7
    rect metal1 6.77 21.86 7.23 27.795
    foreach y {21.2 29.0} {
        cut via1 6.605 $y 0.26 0.5
        cut via1 7.395 $y 0.26 0.5
    }
    rect metal2 6.475 20.95 6.735 29.25
    cut via1 7.395 19.735 0.26 0.32
    rect metal2 7.195 17.0 7.595 21.45
    cut via1 7.395 31.01 0.26 0.32
    rect metal2 7.195 28.75 7.595 31.21
    rect metal2 4.3 30.81 7.595 31.21
    cut via2 4.5 31.01
    rect metal3 4.35 30.81 4.65 45.8
    cut via2 4.5 45.6

    # enb: inverter to Mpb's gate up the left trunk, then east on met4 to Mgo's gate
    rect metal2 2.4 25.85 6.735 26.25
    cut via2 2.6 26.05
    rect metal3 2.45 25.85 2.75 43.8
    rect metal1 2.3 43.4 2.9 43.885
    cut {via1 via2} 2.6 43.6
    cut via3 2.6 40.1
    rect metal4 2.4 39.9 60.8 40.3
    rect metal1 60.37 38.16 60.83 40.3
    cut {via1 via2 via3} 60.6 40.1
    rect metal3 60.4 39.75 60.8 40.45

    # Mgo: drain west to vg1's met3, source and ring down to the return mirror's vss strap
    cut via1 60.205 37.5 0.26 0.5
    rect metal2 57.45 37.3 60.335 37.7
    cut via2 57.65 37.5
    cut via1 60.995 37.5 0.26 0.5
    cut via1 60.995 36.035 0.26 0.32
    rect metal2 60.795 22.5 61.195 37.75

    # resistor bodies to vss, R2's far end to its own ring
    foreach {x y} {36.2 20.66 45.2 19.935 54.0 18.755 59.0 19.605} {
        cut via1 $x $y
        rect metal2 [expr {$x - 0.2}] 17.0 [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    cut mcon 49.65 37.0 0.35 1.0
    rect metal1 49.42 36.6 49.88 38.405

    # vrep: port track, R1 end, RA end
    rect metal2 0 41.2 66.3 41.7
    cut mcon 37.99 34.8 0.35 1.0
    cut via1 37.99 34.8 0.32 0.4
    cut via2 37.99 34.8
    rect metal3 37.84 34.6 38.14 41.7
    cut via2 37.99 41.45
    cut {via1 via2} 58.45 30.75
    rect metal3 58.25 30.55 58.65 41.7
    cut via2 58.45 41.45

    # g: Rg to the Cs top plate, port at the bottom edge
    cut {via1 via2 via3} 53.8 20.4
    rect metal3 53.6 20.05 54.0 20.75
    rect metal4 51.0 20.1 54.0 20.7
    rect metal4 51.0 12.4 51.6 20.7
    rect metal4 45.7 0 46.3 2.6

    # vg1: track from the row to Rg, RA and CB
    rect metal2 53.8 42.3 61.9 42.8
    cut {via1 via2} 54.0 38.6
    rect metal3 53.85 38.4 54.15 42.8
    cut via2 54.0 42.55
    rect metal3 57.45 20.5 57.85 42.75
    cut via2 57.65 42.55
    cut {via1 via2} 57.65 21.6
    cut via3 57.65 20.7
    rect metal4 57.35 15.9 57.95 20.9
    rect metal3 61.45 42.3 61.75 50.75
    cut via2 61.6 42.55
    cut via2 61.6 50.5

    # return mirror: drains vrep (Mno) and nr (Mnd, diode), sources and rings vss
    rect metal1 62.0 26.66 71.84 26.89
    rect metal1 62.55 26.66 62.95 27.15
    foreach k {0 1 2 3} {
        set x [expr {62.48 + 2.96 * $k}]
        cut via1 [expr {$x + 0.645}] 23.8 0.26 0.5
        cut via1 $x 22.715
        if {$k == 1 || $k == 2} {
            rect metal1 [expr {$x - 0.76}] 26.5 [expr {$x - 0.53}] 26.66
        } else {
            cut via1 [expr {$x - 0.645}] 24.65 0.26 0.5
        }
    }
    rect metal2 61.0 22.5 72.84 24.1
    rect metal2 72.4 17.0 72.8 22.6
    rect metal2 61.7 24.4 70.85 24.9
    cut via2 66.0 24.65
    rect metal3 65.85 24.45 66.15 41.7
    cut via2 66.0 41.45
    cut {via1 via2} 62.75 26.9
    rect metal3 62.6 26.7 62.9 51.85
    cut via2 62.75 51.6

    # R3: dp end to the row's dp strap, vdd end to the rail, ring to vss from the return mirror's strap
    cut via2 71.6 23.3
    rect metal3 71.45 23.1 71.75 43.725
    cut {via1 via2} 71.6 43.525
    cut mcon 64.9 45.0 0.35 1.0
    cut via1 64.9 45.0 0.32 0.4
    rect metal2 64.7 44.8 65.1 52.95
    cut mcon 73.2 57.0 0.35 1.0
    cut via1 73.2 57.0 0.32 0.4
    rect metal2 73.0 56.8 73.4 58.0

    # p-mirror row: sources and wells vdd, straps dp, nr, vg1; Mpd's drains tied to the common gate line.
    # The vdd plate stays off the gate line (dp) but for the fingers down to the sources.
    rect metal2 10.3 55.2 62.45 58.0
    rect metal1 19.06 54.705 53.69 54.935
    rect metal2 25.5 52.45 65.1 52.95
    rect metal2 25.5 51.35 62.95 51.85
    rect metal2 18.0 50.25 61.9 50.75
    cut via2 29.0 52.7
    foreach role {dummy vg1 nr dp nr vg1 dummy} k {0 1 2 3 4 5 6} {
        set x [expr {14.025 + 7.45 * $k}]
        foreach dx {-2 0 2} { cut via1 [expr {$x + $dx}] 55.51 0.4 0.32 }
        if {$role eq "dummy"} {
            # every terminal of a dummy to vdd
            rect metal2 [expr {$x - 3.725}] 53.6 [expr {$x + 3.725}] 55.2
            rect metal1 [expr {$x - 2.415}] 54.705 [expr {$x + 2.415}] 55.05
            foreach dx {-2.58 -1.29 0 1.29 2.58} { cut via1 [expr {$x + $dx}] 53.95 0.26 0.5 }
            foreach dx {-1.935 0 1.935} { cut via1 [expr {$x + $dx}] 54.875 0.4 0.3 }
            continue
        }
        foreach dx {-2.58 0 2.58} {
            cut via1 [expr {$x + $dx}] 53.95 0.26 0.5
            rect metal2 [expr {$x + $dx - 0.2}] 53.7 [expr {$x + $dx + 0.2}] 55.2
        }
        set y [dict get {vg1 50.5 nr 51.6 dp 52.7} $role]
        foreach dx {-1.29 1.29} {
            cut via1 [expr {$x + $dx}] $y 0.26 0.5
            if {$role eq "dp"} {
                rect metal1 [expr {$x + $dx - 0.115}] 54.5 [expr {$x + $dx + 0.115}] 54.705
            }
        }
    }

    # ports and probed nets
    tag g metal4 45.7 0 46.3 0.6
    tag vrep metal2 0 41.2 0.6 41.7
    tag en metal2 0 24.25 0.6 24.75
    tag vdd metal2 0 58.0 0.6 60.0
    tag vss metal2 0 16.0 0.6 17.6
    tag a metal2 36.5 21.9 37.1 22.4
    tag d1 metal2 28.87 30.5 29.13 31.0
    tag s1 metal2 28.39 26.25 28.9 26.75
    tag vg1 metal2 55.0 42.3 55.6 42.8
    tag dp metal2 40.0 52.45 40.6 52.95
    tag vc metal1 17.0 38.16 17.6 38.39
    tag enb metal3 2.45 33.0 2.75 33.6

    select top cell
}

proc draw_replica_mirror {} {
    load replica_mirror -silent

    # p mirror row: the halves of Mpo either side of Mpd, Mpn at the end, rings shared
    set mirror {w 12 l 2 viagt 100}
    place pfet_g5v0d10v5 Mpn 0.00 60 nf 1  {*}$mirror
    place pfet_g5v0d10v5 Mpo1 3.63 60 nf 21 {*}$mirror
    place pfet_g5v0d10v5 Mpd 53.06 60 nf 3  {*}$mirror
    place pfet_g5v0d10v5 Mpo2 61.27 60 nf 21 {*}$mirror

    # p cascodes
    place pfet_g5v0d10v5 Mfd 44.40 42 w 10 l 0.5 nf 4 viagt 100
    place pfet_g5v0d10v5 Mpdc 48.90 42 w 10 l 0.5 nf 6 viagt 100

    # replica CG in the gain CG's 5 um finger
    place nfet_g5v0d10v5 Mcg 20 16 w 5 l 0.5 nf 25 viagb 100

    # n mirror and the follower, 1 um apart: abutted thick-oxide rings break the HVNTM spacing
    place nfet_g5v0d10v5 Mns 4.50 3 w 5 l 1 nf 2 viagb 100
    place nfet_g5v0d10v5 Mnd 9.42 3 w 5 l 1 nf 1 viagb 100
    place nfet_g5v0d10v5 Mnf 13.05 3 w 5 l 1 nf 5 viagb 100
    place nfet_g5v0d10v5 Mf 21.84 3 w 5 l 0.5 nf 2 viagb 100

    # replica CS as the gain CS is drawn, a tied-off dummy of two unit fingers at each end
    place nfet_01v8 Mcs_dummy1 27.50 3 w 3 l 0.15 nf 2
    place nfet_01v8 Mcs 29.60 3 w 3 l 0.15 nf 8
    place nfet_01v8 Mcs_dummy2 34.58 3 w 3 l 0.15 nf 2

    place res_high_po_1p41 Rb 0 3 w 1.41 l 40
    place res_high_po_1p41 Riso 38 3 w 1.41 l 1

    # Cc: 2 x 2 units; the generator puts the array's centre 0.6 um below and left of the box
    place cap_mim_m3_1 Cc 83.98 30.8 w 24.92 l 24.92 nx 2 ny 2

    # shutdown: the en inverter and Mpu in one row on a shared gate line, Mfo beside fg's riser
    set enable {l 0.5 nf 1 topc 0 viagt 100}
    place nfet_g5v0d10v5 Min 6.0 50.0 w 1 {*}$enable
    place pfet_g5v0d10v5 Mip 11.0 50.0 w 2 {*}$enable
    place pfet_g5v0d10v5 Mpu 17.0 50.0 w 1 {*}$enable
    place nfet_g5v0d10v5 Mfo 49.5 27.0 w 1 l 0.5 nf 1 botc 0 viagb 100

    # supply rails
    rect metal2 -0.5 74.05 111.0 75.55
    rect metal2 -0.5  0.80 111.0  3.00
    rect metal1  0.0 73.905 110.7 74.55
    rect via1    0.3 74.10 110.4 74.50
    rect metal1  0.0  2.60 40.54  3.20
    foreach {x1 x2} {0.10 2.44  27.50 36.68  38.10 40.44} {
        rect mcon $x1 2.915 $x2 3.085
    }
    rect via1    0.3  2.64 40.2  2.96

    # p mirror straps: vdd, top (Mpo drains), pc (Mpd drain), nb (Mpn drain)
    rect metal2  0.3 69.5 110.4 71.5
    foreach device {Mpn Mpo1 Mpd Mpo2} fingers {1 21 3 21} {
        strips [middle $device] $fingers 2.29 0 69.6 71.4
    }
    rect metal2  4.0 65.5 110.4 67.5
    strips [middle Mpo1] 21 2.29 1 65.6 67.4
    strips [middle Mpo2] 21 2.29 1 65.6 67.4
    rect metal2 53.4 62.0 61.0 63.5
    strips [middle Mpd] 3 2.29 1 62.1 63.4
    rect metal2  0.4 62.0  3.4 63.5
    strips [middle Mpn] 1 2.29 1 62.1 63.4
    foreach x {10.0 57.0 100.0} {
        rect metal3 $x 69.5 [expr {$x + 0.8}] 75.5
        rect via2   [expr {$x + 0.1}] 69.6 [expr {$x + 0.7}] 71.4
        rect via2   [expr {$x + 0.1}] 74.15 [expr {$x + 0.7}] 75.45
    }

    # pg: gate bar under the mirror row, down to Rb, across to Mpdc's drain
    rect metal1  0.615 60.475 109.865 60.805
    rect metal1  0.615 47.0 1.925 60.805
    rect metal2  0.615 56.95 52.1 57.85
    rect via1    0.7 57.05 1.85 57.75

    # p cascode straps: top and pc above, fg and pg below
    rect metal2 44.9 50.5 48.4 52.0
    strips [middle Mfd] 4 0.79 0 50.6 51.9
    rect metal2 49.4 50.5 54.5 52.0
    strips [middle Mpdc] 6 0.79 0 50.6 51.9
    rect metal2 45.7 44.0 47.6 45.5
    strips [middle Mfd] 4 0.79 1 44.1 45.4
    rect metal2 50.2 44.0 53.7 45.5
    strips [middle Mpdc] 6 0.79 1 44.1 45.4

    # p cascode gates (ibias), ring to vdd
    rect metal1 45.235 42.475 54.145 42.805
    rect metal1 44.6 53.905 54.78 54.5
    rect via1   49.6 53.95 50.4 54.45
    rect metal2 49.5 53.85 50.5 54.6
    rect via2   49.7 54.0 50.3 54.45
    rect metal3 49.6 53.85 50.4 71.5
    rect via2   49.7 69.6 50.3 71.4

    # verticals from the mirror row: pc, pg, top
    rect metal3 53.6 50.5 54.4 63.5
    rect via2   53.7 50.6 54.3 51.9
    rect via2   53.7 62.1 54.3 63.4
    rect metal3 51.3 44.0 52.1 57.8
    rect via2   51.4 44.1 52.0 45.4
    rect via2   51.4 57.05 52.0 57.75
    rect metal3 44.9 50.5 45.7 67.5
    rect via2   45.0 50.6 45.6 51.9
    rect via2   45.0 65.6 45.6 67.4
    rect metal3 38.6 20.2 39.6 67.5
    rect via2   38.7 20.3 39.5 21.4
    rect via2   38.7 65.6 39.5 67.4

    # ibias: port at Rb's foot, up the left edge, across to the cascode gates
    rect metal2 -0.5 4.0 1.9 5.4
    rect via1    0.7 4.05 1.85 5.35
    rect via2    0.8 4.1 1.7 5.3
    rect metal3  0.7 4.0 1.8 41.4
    rect metal2  0.7 40.6 53.6 41.4
    rect via2    0.8 40.7 1.7 41.3
    rect metal1 53.0 40.6 53.6 42.805
    rect via1   53.05 40.65 53.55 41.35

    # replica CG: rcs_d below, top above, gate (vcas) to the left edge, ring to vss
    rect metal2 20.5 17.4 40.6 18.7
    strips [middle Mcg] 25 0.79 0 17.5 18.6
    rect metal2 20.5 20.2 40.6 21.5
    strips [middle Mcg] 25 0.79 1 20.3 21.4
    rect metal1 20.835 22.125 40.255 22.455
    rect metal1 21.0 22.125 21.6 24.4
    rect via1   21.05 23.65 21.55 24.35
    rect metal2 -0.5 23.6 21.6 24.4
    rect metal1 20.2 15.885 40.9 16.4
    rect via1   26.0 15.95 27.0 16.35
    rect metal2 25.9 15.85 27.1 16.5
    rect via2   26.1 15.95 26.9 16.4
    rect metal3 26.0 1.0 27.0 16.5
    rect via2   26.1 1.1 26.9 2.9

    # n mirror: sources to vss, gates (nb) on the top bar, Mnd's drain onto it, nb down from Mpn
    rect metal2  5.0 4.2 19.1 5.4
    strips [middle Mns] 2 1.29 0 4.3 5.3
    strips [middle Mnd] 1 1.29 0 4.3 5.3
    strips [middle Mnf] 5 1.29 0 4.3 5.3
    rect metal2 12.0 3.0 12.8 4.2
    rect metal1  4.8 9.125 20.005 9.455
    rect metal1  2.5 8.95 4.8 9.455
    rect metal1 11.265 8.9 11.495 9.3
    rect via1    2.6 9.05 3.4 9.35
    rect metal2  2.5 8.95 3.5 9.6
    rect via2    2.6 9.05 3.4 9.45
    rect metal3  2.5 8.95 3.5 63.5
    rect via2    2.6 62.1 3.4 63.4

    # vri: Mnf drains, Mf sources, Mcs gate, Riso
    rect metal2 14.8 6.9 40.0 8.1
    strips [middle Mnf] 5 1.29 1 7.0 8.0
    strips [middle Mf] 2 0.79 0 7.0 8.0
    rect via1   38.8 7.0 39.7 8.0

    # fg: Mns drain, Mf gate, up to Mfd's drain, across to Cc
    rect metal2  6.2 5.8 6.72 11.4
    strips [middle Mns] 2 1.29 1 5.9 6.6
    rect metal1 22.675 9.125 23.925 9.455
    rect via1   23.0 9.16 23.6 9.42
    rect metal2 22.9 9.1 23.7 11.4
    rect metal2  6.2 10.6 54.3 11.4
    rect metal3 46.6 10.6 47.4 45.5
    rect via2   46.7 10.7 47.3 11.3
    rect via2   46.7 44.1 47.3 45.4
    rect metal3 52.9 10.6 54.3 11.6
    rect via2   53.0 10.7 54.2 11.3
    rect via3   53.0 10.7 54.2 11.5
    rect metal4 52.9 10.6 57.5 11.6

    # Mf drain to vdd
    rect metal2 22.9 4.2 23.9 6.4
    strips [middle Mf] 2 0.79 1 4.3 6.3
    rect via2   23.1 4.3 23.7 5.0
    rect metal3 23.0 4.2 23.8 71.5
    rect via2   23.1 69.6 23.7 71.4

    # replica CS: sources to vss, drains (rcs_d) up to Mcg, gate bars joined at the right
    rect metal2 29.95 4.0 34.25 4.9
    strips [middle Mcs] 8 0.48 0 4.1 4.8
    rect metal2 31.0 3.0 31.6 4.0
    rect metal2 30.4 5.5 33.8 6.5
    strips [middle Mcs] 8 0.48 1 5.6 6.4
    rect metal3 32.5 5.5 33.3 18.7
    rect via2   32.6 5.6 33.2 6.4
    rect via2   32.6 17.5 33.2 18.6
    rect metal1 30.745 6.945 34.63 7.3
    rect metal1 30.265 3.395 34.63 3.625
    rect metal1 34.33 3.395 34.63 7.3
    rect via1   31.6 6.99 32.4 7.25
    rect metal1 27.955 2.6 29.145 7.175
    rect metal1 35.035 2.6 36.225 7.175

    # vrep: Riso's foot, out through the bottom edge
    rect via1   38.7 4.2 39.85 5.6
    rect metal2 38.65 4.15 39.9 5.65
    rect via2   38.8 4.25 39.8 5.55
    rect metal3 38.7 -0.5 39.9 5.65

    # Cc: bottom plates joined and dropped onto vss, top plates joined above and fed from fg
    rect metal3 56.0 2.0 110.76 4.4
    rect via2   56.5 2.1 110.2 2.9
    rect metal4 57.0 57.1 108.0 58.0
    rect metal4 60.0 55.4 62.0 57.2
    rect metal4 90.0 55.4 92.0 57.2

    # en: port on the left edge, gate line under Min, Mip and Mpu
    rect metal2 -0.5 50.35 5.5 51.05
    rect metal1  4.5 50.35 5.5 51.05
    rect via1    4.65 50.45 5.35 50.95
    rect metal1  4.5 50.575 18.295 50.81

    # enb: Min and Mip drains, down beside the inverter and across to Mfo's gate
    rect metal2  7.2 51.0 11.93 51.95
    strips [middle Min] 1 0.79 1 51.1 51.85
    strips [middle Mip] 1 0.79 0 51.1 51.85
    rect via2    9.3 51.1 9.9 51.85
    rect metal3  9.2 30.35 10.0 51.95
    rect via2    9.3 30.45 9.9 30.85
    rect metal2  9.2 30.35 50.9 30.95
    rect metal1 50.335 28.815 50.795 30.95
    rect via1   50.4 30.45 50.75 30.85

    # Min source and ring to vss, on a riser of its own from the bottom rail
    rect metal1  6.555 51.9 6.785 52.6
    rect metal1  6.025 52.505 7.0 53.3
    rect via1    6.15 52.75 6.85 53.15
    rect metal2  3.9 52.65 7.0 53.3
    rect via2    4.1 52.75 4.7 53.2
    rect metal3  4.0 1.0 4.8 53.3
    rect via2    4.1 1.1 4.7 2.7

    # Mip and Mpu sources and rings to vdd, onto the vdd riser of Mf's drain
    rect metal1 12.345 52.9 12.575 53.6
    rect metal1 17.555 51.9 17.785 52.6
    rect metal1 17.025 52.555 17.9 53.6
    rect metal1 11.025 53.555 23.9 54.1
    stack {via1 via2} 23.1 53.65 23.7 54.0

    # Mpu drain up to the pg strap
    strips [middle Mpu] 1 0.79 1 51.1 51.85
    rect metal2 18.25 51.0 18.67 57.0

    # Mfo: drain onto fg's riser, source and ring down to the vss rail
    strips [middle Mfo] 1 0.79 0 27.75 28.55
    rect metal2 46.6 27.7 50.4 28.6
    rect via2   46.7 27.8 47.3 28.5
    rect metal1 50.845 26.9 51.075 27.75
    rect metal1 50.2 1.0 51.0 27.1
    rect via1   50.3 1.1 50.9 2.7

    # ports and probed nets
    tag vdd metal2 55.0 74.8 55.0 74.8
    tag vss metal2 55.0 1.9 55.0 1.9
    tag ibias metal2 -0.2 4.7 -0.2 4.7
    tag vcas metal2 -0.2 24.0 -0.2 24.0
    tag vrep metal3 39.3 -0.2 39.3 -0.2
    tag en metal2 -0.2 50.7 -0.2 50.7
    tag top metal2 30.0 66.5 30.0 66.5
    tag pg metal2 20.0 57.4 20.0 57.4
    tag nb metal2 1.9 62.75 1.9 62.75
    tag fg metal2 30.0 11.0 30.0 11.0
    tag vri metal2 25.5 7.5 25.5 7.5
    tag rcs_d metal2 31.0 6.0 31.0 6.0
    tag enb metal2 30.0 30.65 30.0 30.65

}

# a leaf placed as instance `name`, its bounding box's lower-left corner at (x, y), flipped
# left to right if asked
proc put {cell name x y {flip 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    if {$flip} { sideways }
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# met2 under a met4 lane, joined by via2 and via3
proc drop {x1 y1 x2 y2} {
    rect {metal2 metal3 metal4} $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# met3 under a met4 lane, joined by via3
proc riser {x1 y1 x2 y2} {
    rect {metal3 metal4} $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc draw_aucab {} {
    load aucab -silent

    # Bottom row: the replica mirror, flipped so that its ports face the lanes, then pa_stage. The
    # two CS rows are in line, both centred at y 10.285. The divider stands on the replica, with a
    # gap between them for rfin
    set rw 111.675
    put replica_mirror xrm 0 4.5 1
    set dy 87.55
    put cascode_divider xdiv 0 $dy

    # lanes on met4 between the left column and pa_stage, each tapped on met2
    set lanes {vdd 2.0 vss 3.0 en 1.0 ibias 1.0 vrep 1.0 vcas 3.0}
    set x 116.0
    foreach {net width} $lanes {
        set lane($net) [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + 1.0}]
    }
    set px [expr {$x + 1.0}]
    set ox [expr {$px + 32.4}]
    set oy 3.0
    put pa_stage xpa $px $oy
    set right [expr {$ox + 200.8}]

    # Top row: adaptive_bias with its g over pa_stage's g riser, then trim_ladder, flipped so
    # that ibias and en face the lanes. A channel under them carries vdd, vss and ibias
    set ax [expr {$ox - 22.5}]
    set ay [expr {$oy + 98.0}]
    put adaptive_bias xab $ax $ay
    rect metal4 [expr {$ox + 23.2}] [expr {$oy + 89.0}] [expr {$ox + 26.0}] [expr {$ay + 1.5}]
    set tx [expr {$ax + 77.5}]
    put trim_ladder xtrim $tx $ay 1
    set top [expr {$ay + 124.5}]

    foreach {net y1 y2} [list vdd 79.05 [expr {$ay + 60.0}] vss 3.0 [expr {$ay + 17.6}] \
            en 55.35 $top ibias 9.0 [expr {$oy + 95.9}] vrep 1.0 [expr {$ay + 42.2}] vcas 0.5 $dy] {
        lassign $lane($net) x1 x2
        rect metal4 $x1 $y1 $x2 $y2
    }

    # replica: ports on met2 at its right edge
    foreach {net y1 y2} {vss 5.8 8.0 ibias 9.0 10.4 vcas 28.6 29.4 en 55.35 56.35 vdd 79.05 80.55} {
        lassign $lane($net) x1 x2
        rect metal2 [expr {$rw - 1.0}] $y1 $x1 $y2
        drop $x1 $y1 $x2 $y2
    }
    # its vrep leaves the bottom on met3
    rect metal3 [expr {$rw - 40.4}] 1.0 [expr {$rw - 39.2}] 5.0
    rect via2 [expr {$rw - 40.3}] 1.1 [expr {$rw - 39.3}] 2.4
    lassign $lane(vrep) x1 x2
    rect metal2 [expr {$rw - 40.4}] 1.0 $x1 2.5
    drop $x1 1.0 $x2 2.5

    # divider: vcas from its bottom on met3, vss on met2, vdd on met3 from its rail, en up and over
    lassign $lane(vcas) x1 x2
    rect metal3 102.0 [expr {$dy - 2.5}] $x2 [expr {$dy + 0.15}]
    riser $x1 [expr {$dy - 2.5}] $x2 $dy
    lassign $lane(vss) x1 x2
    rect metal2 113.0 [expr {$dy + 0.95}] $x1 [expr {$dy + 2.95}]
    drop $x1 [expr {$dy + 0.95}] $x2 [expr {$dy + 2.95}]
    lassign $lane(vdd) x1 x2
    rect {metal2 metal3} 100.0 [expr {$dy + 63.85}] 105.0 [expr {$dy + 66.05}]
    rect via2 100.1 [expr {$dy + 63.95}] 104.9 [expr {$dy + 65.95}]
    rect metal3 105.0 [expr {$dy + 63.85}] $x2 [expr {$dy + 66.05}]
    riser $x1 [expr {$dy + 63.85}] $x2 [expr {$dy + 66.05}]
    lassign $lane(en) x1 x2
    rect metal2 106.8 [expr {$dy + 66.0}] 107.2 [expr {$dy + 68.25}]
    rect metal2 106.8 [expr {$dy + 67.25}] $x1 [expr {$dy + 68.25}]
    drop $x1 [expr {$dy + 67.25}] $x2 [expr {$dy + 68.25}]

    # adaptive_bias: ports on met2 at its left edge
    foreach {net y1 y2} {vss 16.0 17.6 en 24.25 25.25 vrep 41.2 42.2 vdd 58.0 60.0} {
        lassign $lane($net) x1 x2
        rect metal2 $x1 [expr {$ay + $y1}] [expr {$ax + 1.0}] [expr {$ay + $y2}]
        drop $x1 [expr {$ay + $y1}] $x2 [expr {$ay + $y2}]
    }

    # channel under the top row to trim_ladder: vdd and ibias on met2, vss on met3
    set cy [expr {$oy + 89.9}]
    lassign $lane(vdd) x1 x2
    rect metal2 $x1 [expr {$cy + 1.1}] [expr {$tx + 112.4}] [expr {$cy + 2.1}]
    drop $x1 [expr {$cy + 1.1}] $x2 [expr {$cy + 2.1}]
    rect metal2 [expr {$tx + 110.8}] [expr {$cy + 1.1}] [expr {$tx + 112.4}] [expr {$ay + 1.0}]
    lassign $lane(vss) x1 x2
    rect metal3 $x1 [expr {$cy + 2.6}] [expr {$tx + 60.0}] [expr {$cy + 4.1}]
    riser $x1 [expr {$cy + 2.6}] $x2 [expr {$cy + 4.1}]
    rect metal2 [expr {$tx + 50.0}] [expr {$cy + 2.7}] [expr {$tx + 60.0}] [expr {$ay + 1.5}]
    rect via2 [expr {$tx + 50.1}] [expr {$cy + 2.8}] [expr {$tx + 59.9}] [expr {$cy + 4.0}]
    lassign $lane(ibias) x1 x2
    rect metal2 $x1 [expr {$cy + 5.0}] [expr {$tx + 3.2}] [expr {$cy + 6.0}]
    drop $x1 [expr {$cy + 5.0}] $x2 [expr {$cy + 6.0}]
    rect metal2 [expr {$tx + 2.0}] [expr {$cy + 5.0}] [expr {$tx + 3.2}] [expr {$ay + 0.5}]

    # en along the top edge from the ladder's en pin to its lane
    lassign $lane(en) x1 x2
    rect metal2 $x1 [expr {$top - 1.0}] [expr {$tx + 2.0}] $top
    drop $x1 [expr {$top - 1.0}] $x2 $top

    # vcas: down its lane and along a met2 channel under pa_stage to its vcas pin
    lassign $lane(vcas) x1 x2
    drop $x1 0.5 $x2 2.0
    rect metal2 $x1 0.5 [expr {$ox + 106.0}] 2.0
    rect metal2 [expr {$ox + 104.5}] 0.5 [expr {$ox + 106.0}] [expr {$oy + 0.5}]

    # vss: the lane to pa_stage's RF ground strap on met3
    lassign $lane(vss) x1 x2
    rect metal3 $x1 $oy [expr {$ox - 20.0}] [expr {$oy + 3.0}]
    riser $x1 $oy $x2 [expr {$oy + 3.0}]

    # rfin: up to met5 on pa_stage's in stub, then over the gap between the replica and the
    # divider to the left edge. Over the replica it coupled 22 fF into the follower's gate fg
    # and took the least K on the package at tt from 0.116 to 0.051
    set yin [expr {$dy - 5.5}]
    rect {metal3 metal4 metal5} [expr {$ox - 32.4}] [expr {$oy + 48.0}] [expr {$ox - 28.4}] [expr {$oy + 52.0}]
    rect via3 [expr {$ox - 32.2}] [expr {$oy + 48.2}] [expr {$ox - 28.6}] [expr {$oy + 51.8}]
    rect via4 [expr {$ox - 32.0}] [expr {$oy + 48.4}] [expr {$ox - 28.8}] [expr {$oy + 51.6}]
    rect metal5 [expr {$ox - 32.4}] [expr {$oy + 48.0}] [expr {$ox - 30.4}] [expr {$yin + 2.0}]
    rect metal5 0 $yin [expr {$ox - 30.4}] [expr {$yin + 2.0}]

    # pins: rfin between vdd and vss on the left, rfout on the right, vss under the CS row and Rd
    # and on the replica's rail, the static pins along the top
    tag rfin metal5 0 $yin 1.0 [expr {$yin + 2.0}] 1
    rect {metal3 metal4} [expr {$right - 1.0}] [expr {$oy + 72.5}] $right [expr {$oy + 78.0}]
    tag rfout metal3 [expr {$right - 0.5}] [expr {$oy + 72.5}] $right [expr {$oy + 78.0}] 2
    rect metal2 0 79.05 1.0 80.55
    tag vdd metal2 0 79.05 0.5 80.55 3
    foreach {x1 x2} {55.0 70.0 75.0 90.0 130.0 145.0} {
        rect metal3 [expr {$ox + $x1}] 0 [expr {$ox + $x2}] [expr {$oy + 3.0}]
        tag vss metal3 [expr {$ox + $x1}] 0 [expr {$ox + $x2}] 0.5 4
    }
    foreach {y1 y2} [list 5.8 8.0 $dy [expr {$dy + 3.0}]] {
        rect metal2 0 $y1 1.0 $y2
        tag vss metal2 0 $y1 0.5 $y2 4
    }
    set index 5
    foreach {net x1 x2} {iref 63.95 65.15 t0 10.8 12.0 t1 16.8 18.0 t2 21.8 23.0 t3 40.8 42.0 en 0.8 2.0} {
        rect metal2 [expr {$tx + $x1}] [expr {$top - 1.0}] [expr {$tx + $x2}] $top
        tag $net metal2 [expr {$tx + $x1}] [expr {$top - 0.5}] [expr {$tx + $x2}] $top $index
        incr index
    }
}

proc draw_cascode_divider {} {
    load cascode_divider -silent

    # String: R1 to R13 and Rb as sixteen res_high_po units in one ring, a dummy at each end.
    # Left to right: dummy, Rb, R13 ... R6, R5 ... R1, dummy, so vcas (R5 to R6) falls at the bottom
    # between units 9 and 10 and R1's top end faces the header
    set xrow 50.4
    set yrow 17.445
    place res_high_po_5p73 Rstring 0 0 w 5.73 l 23.6 nx 16 viagb 100 viagt 100
    centre $xrow $yrow
    set heads [dict create bottom [list [expr {$yrow - 13.82}] [expr {$yrow - 11.775}]] \
        top [list [expr {$yrow + 11.775}] [expr {$yrow + 13.82}]]]

    # Cb: three 30 x 30 units above the string, centred over it
    place cap_mim_m3_1 Cb 0 0 w 30 l 30 nx 3
    centre 49.3 48.0

    # header and the en inverter in the column right of Cb
    place pfet_g5v0d10v5 Mhd 0 0 w 10 l 0.5 nf 10 topc 1 botc 0 viagl 100
    centre 106.0 49.0
    place pfet_g5v0d10v5 Mip 0 0 w 2 l 0.5 nf 1 topc 1 botc 0 viagl 100
    centre 104.0 60.0
    place nfet_g5v0d10v5 Min 0 0 w 1 l 0.5 nf 1 topc 1 botc 0 viagr 100
    centre 110.0 60.52

    # supply rails
    rect metal2 0 0 114.0 3.0
    rect metal2 0 63.7 106.3 66.2

    # series joins at alternate ends; unit k is 6.21 um from the next
    foreach {k end} {13 bottom 11 bottom 9 bottom 7 bottom 5 bottom 3 bottom
                     12 top 10 top 8 top 6 top 4 top 2 top 0 bottom 1 bottom} {
        set x [expr {$xrow - 49.42 + 6.21 * $k}]
        lassign [dict get $heads $end] y1 y2
        rect metal1 $x $y1 [expr {$x + 11.9}] $y2
    }

    # ring and the vss heads (dummies, Rb, R13) down to the vss rail
    rect metal1 0.3 2.6 100.5 3.2
    rect via1 0.5 2.64 100.3 2.96
    foreach k {0 1 2 15} {
        set x [expr {$xrow - 49.42 + 6.21 * $k}]
        rect metal1 $x 2.6 [expr {$x + 5.69}] [lindex [dict get $heads bottom] 0]
    }
    foreach k {0 15} {
        set x [expr {$xrow - 49.42 + 6.21 * $k}]
        rect metal1 $x [lindex [dict get $heads top] 1] [expr {$x + 5.69}] [expr {$yrow + 14.45}]
    }

    # vcas: from the R5-R6 join on a 4 um met3 strap to the port column at the bottom right
    rect via1 58.0 3.9 67.6 5.4
    rect metal2 57.9 3.8 67.7 5.5
    rect via2 58.0 3.9 67.6 5.4
    rect metal3 57.8 3.4 106.0 7.4
    rect metal3 102.0 0 106.0 30.0
    rect metal4 102.0 26.0 106.0 32.5
    rect via3 102.1 26.1 105.9 29.9

    # Cb's top plates joined on met4 under the array, 0.36 um clear of the bottom-plate contacts.
    # The bar stays off the bottom plates' met3, which it would add to Cb
    rect metal4 13.0 30.5 106.0 32.5
    foreach x1 {13.0 33.765 66.825} x2 {30.315 63.375 96.435} {
        rect metal4 $x1 32.4 $x2 33.3
    }

    # Cb's bottom plates joined on met3 across the gaps between units, and down to Rb's top end
    rect metal3 32.0 45.0 33.5 51.0
    rect metal3 65.1 45.0 66.6 51.0
    rect metal3 7.9 30.8 12.1 32.8
    rect via1 8.0 29.5 12.0 30.9
    rect metal2 7.9 29.4 12.1 32.0
    rect via2 8.0 30.9 12.0 31.9

    # top: R1's top end up the column to the header's drains
    rect via1 89.5 29.5 92.5 30.9
    rect metal2 89.3 29.4 100.8 31.0
    rect metal2 99.6 29.4 100.8 46.4
    rect metal2 99.6 44.2 109.4 46.4
    strips 106.0 10 0.79 1 44.3 46.3

    # Mhd sources and ring to vdd
    rect metal2 99.6 51.2 110.2 53.4
    strips 106.0 10 0.79 0 51.3 53.3
    rect metal2 99.6 51.2 100.8 63.7
    rect metal1 100.0 51.4 101.495 53.2
    rect via1 100.1 51.5 100.6 53.1

    # enb: inverter drains down to Mhd's gate bar
    rect metal1 102.215 54.025 109.785 54.255
    cut via1 106.395 54.14 0.26 0.32
    cut via1 104.395 60.35 0.26 0.5
    cut via1 109.605 60.35 0.26 0.5
    rect metal2 104.2 60.05 109.8 60.65
    rect metal2 106.195 53.98 106.595 60.65

    # en: top edge to the inverter's gate line
    rect metal1 103.77 61.025 110.23 61.255
    cut via1 107.0 61.14 0.32 0.3
    rect metal2 106.8 60.95 107.2 66.2

    # Mip source and ring to vdd
    rect metal1 102.82 59.0 103.72 59.6
    cut via1 103.605 59.3 0.26 0.5
    rect metal2 103.405 59.0 103.805 63.7

    # Min source and ring to vss, on a riser of its own from the bottom rail
    rect metal1 110.28 59.9 111.18 60.4
    cut via1 111.065 60.15 0.26 0.5
    rect metal2 110.9 59.85 113.0 60.45
    rect metal2 112.0 0 113.0 60.45

    # ports and named nets
    tag en metal2 106.8 65.7 107.2 66.2 1
    tag vdd metal2 0 63.7 2.0 66.2 2
    tag vcas metal3 102.0 0 106.0 0.5 3
    tag vss metal2 0 0 2.0 3.0 4
    tag top metal2 99.6 38.0 100.8 39.0
    tag enb metal2 106.195 57.0 106.595 58.0

    select clear
}

proc draw_trim_ladder {} {
    load trim_ladder -silent
    box values 0 0 0 0

    # Resistor row: twenty W 0.69 L 84 units in one ring, from the left
    #   dummy R0 R0 R1 R0 R0 R1 R2 Rk Rd R3 Rk R2 R1 R0 R0 R1 R0 R0 dummy
    # Every leg has its centroid in the middle of the row, except Rd and R3 (a unit each),
    # which take the two middle places, half a unit either side of it
    set xr 44.625
    set yr 1.5
    place res_high_po_0p69 Rrow $xr $yr w 0.69 l 84 nx 20 viagb 100
    for {set k 0} {$k < 20} {incr k} {
        set unit($k) [expr {$xr + 0.91 + 1.17 * $k}]
    }

    # Mirror: W 1 L 4 fingers in two rows, every device but M0 split in halves and the lower
    # row the upper one reversed, so the halves share the rows' middle. Each half has its own
    # ring (thick-oxide rings abutted break the HVNTM spacing), the end dummies too
    set yupper 110.2
    set ylower 104.3
    set upper {DU0 1 Mk_u 8 Md_u 4 M3_u 4 M2_u 2 M1_u 1 M0 1 DU1 1}
    set lower {DL1 1 DM0 1 M1_l 1 M2_l 2 M3_l 4 Md_l 4 Mk_l 8 DL0 1}
    foreach row [list $upper $lower] y [list $yupper $ylower] {
        set x 0.6
        foreach {name fingers} $row {
            place nfet_g5v0d10v5 $name $x [expr {$y - 1.465}] w 1 l 4 nf $fingers viagb 100
            set fingers_of($name) $fingers
            set y_of($name) $y
            set x [expr {$x + 6.63 + 4.29 * ($fingers - 1)}]
        }
    }

    # Code switches over their legs' upper halves, Sen at the output corner
    set yswitch 121.2
    foreach {name x} {S3 72.0 S2 91.0 S1 96.0 S0 102.0} {
        place nfet_g5v0d10v5 $name [expr {$x - 1.065}] [expr {$yswitch - 1.465}] w 1 l 0.5 viagb 100
    }
    place nfet_g5v0d10v5 Sen 106.935 3.035 w 4 l 0.5 viagb 100

    # vss: rail along the bottom, the spine up the left end, ring lines under both mirror
    # rows and the switches, and a second spine on the right for the switches' rings
    rect metal2 4.0 0.0 109.5 2.2
    rect metal1 4.0 0.5 4.6 [expr {$yupper - 1.35}]
    rect via1 4.1 0.6 4.5 2.0
    foreach y [list $yupper $ylower] {
        rect metal1 0.6 [expr {$y - 1.58}] 113.4 [expr {$y - 1.35}]
    }
    rect metal1 70.9 [expr {$yswitch - 1.58}] 113.4 [expr {$yswitch - 1.35}]
    rect metal1 112.9 [expr {$yupper - 1.58}] 113.4 [expr {$yswitch - 1.35}]

    # dummies: every terminal onto the ring
    foreach name {DU0 DU1 DL0 DL1 DM0} {
        set x [middle $name]
        set y $y_of($name)
        rect metal1 [expr {$x - 2.26}] [expr {$y - 1.58}] [expr {$x + 2.26}] [expr {$y + 0.89}]
    }

    # resistor ring and the units' vss ends at the bottom onto the rail
    rect metal1 [expr {$xr + 0.3}] 0.9 [expr {$xr + 23.75}] 1.615
    rect via1 [expr {$xr + 0.4}] 1.0 [expr {$xr + 23.65}] 1.5
    foreach k {0 8 9 10 11 19} {
        rect metal1 [expr {$unit($k) - 0.2}] 1.5 [expr {$unit($k) + 0.2}] 2.4
    }

    # series links at the bottom: neighbours on met1, the others on met2
    foreach {a b} {1 2 4 5 14 15 17 18} {
        rect metal1 [expr {$unit($a) - 0.295}] 2.095 [expr {$unit($b) + 0.295}] 2.8
    }
    foreach {a b} {3 6 7 12 13 16} {
        cut via1 $unit($a) 3.5 0.26 0.4
        cut via1 $unit($b) 3.5 0.26 0.4
        rect metal2 [expr {$unit($a) - 0.25}] 3.25 [expr {$unit($b) + 0.25}] 3.75
    }

    # Tracks over the row, on met2: the top links, vss, then a source track a leg. Each unit's
    # top head rises on met1 to its track
    set track(link24) 91.75
    set track(link1517) 91.75
    set track(link514) 92.75
    set track(link613) 93.75
    set track(vss) 94.75
    foreach leg {d k 3 2 1 0} y {95.75 96.75 97.75 98.75 99.75 100.75} {
        set track(source$leg) $y
    }
    set heads {
        0 vss 1 source0 2 link24 3 source1 4 link24 5 link514 6 link613 7 source2 8 sourcek
        9 sourced 10 source3 11 sourcek 12 vss 13 link613 14 link514 15 link1517 16 vss
        17 link1517 18 vss 19 vss
    }
    foreach {k net} $heads {
        set y $track($net)
        rect metal1 [expr {$unit($k) - 0.2}] 89.5 [expr {$unit($k) + 0.2}] [expr {$y + 0.25}]
        cut via1 $unit($k) $y 0.26 0.26
        lappend span($net) $unit($k)
    }
    cut via1 4.3 $track(vss) 0.26 0.26
    lappend span(vss) 4.3

    # Mirror halves: via1 on every strip, sources down to a bar under the ring, drains up to
    # one over it. One met3 riser a bar joins the leg's source track below the rows, or its
    # drain track above them; a riser from the other row passes over the row between
    foreach leg {d k 3 2 1 0} y {113.65 114.65 115.65 116.65 117.65 118.65} {
        set track(drain$leg) $y
    }
    set halves {
        Mk_u k 8 5  Md_u d 2 1  M3_u 3 0 1  M2_u 2 0 1  M1_u 1 0 1  M0 0 0 1
        M1_l 1 0 1  M2_l 2 2 1  M3_l 3 4 1  Md_l d 2 1  Mk_l k 0 1
    }
    foreach {name leg source drain} $halves {
        set fingers $fingers_of($name)
        set y $y_of($name)
        set centre [middle $name]
        strips $centre $fingers 4.29 0 [expr {$y - 0.35}] [expr {$y + 0.35}]
        strips $centre $fingers 4.29 1 [expr {$y - 0.35}] [expr {$y + 0.35}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set sx($i) [expr {$centre + ($i - $fingers / 2.0) * 4.29}]
            if {$i % 2} {
                rect metal2 [expr {$sx($i) - 0.2}] [expr {$y - 0.35}] [expr {$sx($i) + 0.2}] [expr {$y + 2.7}]
            } else {
                rect metal2 [expr {$sx($i) - 0.2}] [expr {$y - 2.7}] [expr {$sx($i) + 0.2}] [expr {$y + 0.35}]
            }
        }
        set last [expr {$fingers - ($fingers % 2)}]
        rect metal2 [expr {$sx(0) - 0.25}] [expr {$y - 2.7}] [expr {$sx($last) + 0.25}] [expr {$y - 2.2}]
        set last [expr {$fingers - 1 + ($fingers % 2)}]
        rect metal2 [expr {$sx(1) - 0.25}] [expr {$y + 2.2}] [expr {$sx($last) + 0.25}] [expr {$y + 2.7}]

        set to $track(source$leg)
        cut via2 $sx($source) [expr {$y - 2.45}]
        cut via2 $sx($source) $to
        rect metal3 [expr {$sx($source) - 0.25}] [expr {$to - 0.25}] [expr {$sx($source) + 0.25}] [expr {$y - 2.2}]
        lappend span(source$leg) $sx($source)

        set to $track(drain$leg)
        cut via2 $sx($drain) [expr {$y + 2.45}]
        cut via2 $sx($drain) $to
        rect metal3 [expr {$sx($drain) - 0.25}] [expr {$y + 2.2}] [expr {$sx($drain) + 0.25}] [expr {$to + 0.25}]
        lappend span(drain$leg) $sx($drain)
    }

    # iref: both rows' gate lines, each tied up to its Md half's drain bar
    rect metal1 7.23 [expr {$yupper + 0.66}] 106.07 [expr {$yupper + 0.89}]
    rect metal1 13.86 [expr {$ylower + 0.66}] 106.07 [expr {$ylower + 0.89}]
    foreach name {Md_u Md_l} {
        set x [middle $name]
        set y $y_of($name)
        rect metal1 [expr {$x - 0.2}] [expr {$y + 0.66}] [expr {$x + 0.2}] [expr {$y + 2.7}]
        cut via1 $x [expr {$y + 2.45}] 0.26 0.26
    }

    # Switches: source to the leg's drain track, drain to ib, both dropping on met3
    foreach {name leg x} {S3 3 72.0 S2 2 91.0 S1 1 96.0 S0 0 102.0} {
        strips $x 1 0.79 0 [expr {$yswitch - 0.35}] [expr {$yswitch + 0.35}]
        strips $x 1 0.79 1 [expr {$yswitch - 0.35}] [expr {$yswitch + 0.35}]
        foreach side {-1 1} net [list drain$leg draink] {
            set strip [expr {$x + 0.395 * $side}]
            set drop [expr {$x + 1.2 * $side}]
            set y $track($net)
            rect metal2 [expr {min($strip, $drop) - 0.25}] [expr {$yswitch - 0.25}] \
                [expr {max($strip, $drop) + 0.25}] [expr {$yswitch + 0.25}]
            cut via2 $drop $yswitch
            cut via2 $drop $y
            rect metal3 [expr {$drop - 0.25}] [expr {$y - 0.25}] [expr {$drop + 0.25}] [expr {$yswitch + 0.25}]
            lappend span($net) $drop
        }

        # gate up to its pin
        rect metal1 [expr {$x - 0.2}] [expr {$yswitch + 0.66}] [expr {$x + 0.2}] 124.05
        cut via1 $x 123.75 0.26 0.4
        rect metal2 [expr {$x - 0.6}] 123.3 [expr {$x + 0.6}] 124.5
    }

    # ib down the right side to Sen's source
    set y $track(draink)
    cut via2 106.6 $y
    rect metal3 106.35 6.75 106.85 [expr {$y + 0.25}]
    lappend span(draink) 106.6
    cut via2 106.6 7.0
    rect metal2 106.35 6.75 107.84 7.25
    strips 108.0 1 0.79 0 6.6 7.4

    # ibias: Sen's drain out through the bottom edge at the right corner
    strips 108.0 1 0.79 1 4.6 5.4
    rect metal2 108.16 4.75 111.4 5.25
    rect metal2 110.2 0.0 111.4 5.25

    # en: from its pin down the right edge to Sen's gate
    rect metal2 111.4 123.3 112.6 124.5
    cut via2 112.0 123.9
    rect metal3 111.75 9.35 112.25 124.15
    cut via2 112.0 9.6
    rect metal2 107.8 9.35 112.25 9.85
    cut via1 108.0 9.6 0.26 0.26
    rect metal1 107.8 8.16 108.2 9.85

    # Sen's ring onto the rail
    rect metal1 107.0 1.2 109.0 3.15
    rect via1 107.1 1.3 108.9 2.0

    # iref pin: the Md_u riser carries on to the top edge
    rect metal3 48.6 [expr {$yupper + 2.2}] 49.1 124.15
    cut via2 48.85 123.9
    rect metal2 48.25 123.3 49.45 124.5

    # every track from its first to its last connection
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        set y $track($net)
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    }

    # vdd has no device here: a pin of its own at the bottom left
    rect metal2 1.0 0.0 2.6 1.5

    # ports in the subcircuit's order, then the inner nets
    tag iref metal2 48.25 123.5 49.45 124.5 1
    tag t0 metal2 101.4 123.5 102.6 124.5 2
    tag t1 metal2 95.4 123.5 96.6 124.5 3
    tag t2 metal2 90.4 123.5 91.6 124.5 4
    tag t3 metal2 71.4 123.5 72.6 124.5 5
    tag en metal2 111.4 123.5 112.6 124.5 6
    tag ibias metal2 110.2 0.0 111.4 1.0 7
    tag vdd metal2 1.0 0.0 2.6 1.0 8
    tag vss metal2 50.0 0.0 70.0 2.2 9
    tag ib metal2 80.0 [expr {$track(draink) - 0.25}] 81.0 [expr {$track(draink) + 0.25}]

}

# One part a run (AUCAB_PART: a leaf's name, or aucab for the macro with its five leaves), and one
# GDS write a run: Magic loses the res_high_po implant (RPM) of a cell that it writes a second time.
set part $env(AUCAB_PART)
drc off
if {$part eq "aucab"} {
    foreach leaf {pa_stage adaptive_bias replica_mirror trim_ladder cascode_divider} {
        draw_$leaf
    }
}
draw_$part
gds write build/layout/$part.gds
if {$part eq "aucab"} {
    # the macro's abstract: its pins, and every other shape as an obstruction
    lef write build/layout/aucab.lef -hide
}
quit -noprompt
