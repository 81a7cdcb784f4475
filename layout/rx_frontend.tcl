source layout/receiver.tcl

# the p chain is drawn left of the axis and the n chain is its mirror image on the right.
# a unit is placed by the distance u of its inner ring side from the axis, and its inner
# column is the drain.
proc buf_unit {name model w axis side u y} {
    if {$side < 0} {
        set x0 [expr {$axis - $u - 1.58}]
    } else {
        set x0 [expr {$axis + $u}]
    }
    set unit [mos $name $model $w 0.15 $x0 $y]
    if {$side < 0} {
        dict set unit inner [dict get $unit d]
        dict set unit outer [dict get $unit s]
    } else {
        dict set unit inner [dict get $unit s]
        dict set unit outer [dict get $unit d]
    }
    return $unit
}

proc buf_source {unit y} {
    m1v [dict get $unit outer] $y [dict get $unit ylo]
}

# Each row names a net, its nfet units and track height, then its pfet units and track height.
# Every unit's drain (its inner column) or gate joins the net's spine on an m2 track.
proc buf_tracks {spines terminal rows} {
    foreach {name nunits ny punits py} $rows {
        foreach {units y} [list $nunits $ny $punits $py] {
            set xs [list [dict get $spines $name]]
            foreach unit $units {
                if {$terminal eq "g"} {
                    lappend xs [tap $unit g $y]
                } else {
                    lappend xs [dict get $unit inner]
                    via1 [dict get $unit inner] $y
                }
            }
            m2h $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            via2 [dict get $spines $name] $y
        }
    }
}

# one chain and its loads, side -1 for p (left) and +1 for n (right)
proc buf_half {axis side rows} {
    dict with rows {}
    set net [expr {$side < 0 ? "p" : "n"}]
    foreach {name u} {level 0.4 data 1.2 delay_mid 2.0 delayed 2.8 buffer_mid 3.6} {
        set spine($name) [expr {$axis + $side * $u}]
    }

    # inverter nfets
    set delay_n1 [buf_unit buf_delay_${net}_n1 nfet_01v8 2 $axis $side 0 $y1]
    set buffer_n1 [buf_unit buf_buffer_${net}_n1 nfet_01v8 2 $axis $side 1.58 $y1]
    set delay_n2 {}
    set buffer_n2 {}
    foreach i {0 1} {
        lappend delay_n2 [buf_unit buf_delay_${net}_n2$i nfet_01v8 4 $axis $side \
            [expr {3.76 + 1.58 * $i}] $y1]
        lappend buffer_n2 [buf_unit buf_buffer_${net}_n2$i nfet_01v8 4 $axis $side \
            [expr {6.92 + 1.58 * $i}] $y1]
    }
    foreach unit [concat [list $delay_n1 $buffer_n1] $delay_n2 $buffer_n2] {
        buf_source $unit $y1
    }

    # inverter pfets
    set delay_p1 [buf_unit buf_delay_${net}_p1 pfet_01v8 6 $axis $side 0 $y2]
    set buffer_p1 [buf_unit buf_buffer_${net}_p1 pfet_01v8 6 $axis $side 7.9 $y2]
    set delay_p2 {}
    set buffer_p2 {}
    foreach i {0 1 2 3} {
        lappend delay_p2 [buf_unit buf_delay_${net}_p2$i pfet_01v8 6 $axis $side \
            [expr {1.58 + 1.58 * $i}] $y2]
        lappend buffer_p2 [buf_unit buf_buffer_${net}_p2$i pfet_01v8 6 $axis $side \
            [expr {9.48 + 1.58 * $i}] $y2]
    }
    foreach unit [concat [list $delay_p1 $buffer_p1] $delay_p2 $buffer_p2] {
        buf_source $unit $y2
    }

    # drains, then gates
    set spines [array get spine]
    buf_tracks $spines d [list \
        delay_mid  [list $delay_n1] [expr {$y1 + 1.0}] [list $delay_p1] [expr {$y2 + 1.2}] \
        buffer_mid [list $buffer_n1] [expr {$y1 + 1.9}] [list $buffer_p1] [expr {$y2 + 3.6}] \
        delayed    $delay_n2 [expr {$y1 + 2.8}] $delay_p2 [expr {$y2 + 2.4}] \
        data       $buffer_n2 [expr {$y1 + 3.7}] $buffer_p2 [expr {$y2 + 4.8}]]
    buf_tracks $spines g [list \
        level      [list $delay_n1] [expr {$y1 + 5.4}] [list $delay_p1] [expr {$y2 + 7.45}] \
        delayed    [list $buffer_n1] [expr {$y1 + 5.9}] [list $buffer_p1] [expr {$y2 + 8.45}] \
        delay_mid  $delay_n2 [expr {$y1 + 6.4}] $delay_p2 [expr {$y2 + 7.95}] \
        buffer_mid $buffer_n2 [expr {$y1 + 6.9}] $buffer_p2 [expr {$y2 + 8.95}]]

    # loads: one nfet w 4 and four pfets w 0.5 each, every terminal but the gate on the rail
    set gates {}
    for {set k 0} {$k < 7} {incr k} {
        set unit [buf_unit buf_load_${net}[expr {$k + 1}]_n nfet_01v8_lvt 4 $axis $side \
            [expr {1.58 * $k}] $y3]
        m1v [dict get $unit inner] $y3 [dict get $unit ylo]
        buf_source $unit $y3
        lappend gates 3 $unit
    }
    set load_rows [list $y4 $y5 $y6]
    for {set i 0} {$i < 28} {incr i} {
        set row [expr {$i / 10}]
        set y [lindex $load_rows $row]
        set name buf_load_${net}[expr {$i / 4 + 1}]_p[expr {$i % 4 + 1}]
        set unit [buf_unit $name pfet_01v8 0.5 $axis $side [expr {1.58 * ($i % 10)}] $y]
        m1v [dict get $unit inner] $y [dict get $unit ylo]
        buf_source $unit $y
        lappend gates [expr {4 + $row}] $unit
    }
    foreach {row y} [list 3 [expr {$y3 + 5.4}] 4 [expr {$y4 + 1.95}] 5 [expr {$y5 + 1.95}] \
            6 [expr {$y6 + 1.95}]] {
        set xs [list $spine(data)]
        foreach {r unit} $gates {
            if {$r == $row} {
                lappend xs [tap $unit g $y]
            }
        }
        m2h $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        via2 $spine(data) $y
    }

    # internal spines
    # these are as wide as the via2 pads, because at 0.5 track pitch the notches between pads
    # on a 0.3 spine break met3.2
    m3v $spine(level) $level_track [expr {$y2 + 7.45}] 0.33
    m3v $spine(delayed) [expr {$y1 + 2.8}] [expr {$y2 + 8.45}] 0.33
    m3v $spine(delay_mid) [expr {$y1 + 1.0}] [expr {$y2 + 7.95}] 0.33
    m3v $spine(buffer_mid) [expr {$y1 + 1.9}] [expr {$y2 + 8.95}] 0.33
    m3v $spine(data) $cap_via $data_top 0.33

    # wire cap
    # the right cap is flipped so that both bottom-plate contacts face the axis. the top plate
    # leaves in m4 above the cap, because the data spine must keep 1.34 from the capm edge.
    set x0 [expr {$side < 0 ? 8.55 : 2 * $axis - 19.01}]
    box [um $x0] [um $mim] [um $x0] [um $mim]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 buf_wire_$net w 8.6 l 8.6
    if {$side > 0} {
        select cell buf_wire_$net
        sideways
    }
    set riser [expr {$axis + $side * 7.3}]
    rect m4 [expr {$riser - 0.165}] [expr {$mim + 8.0}] [expr {$riser + 0.165}] \
        [expr {$cap_via + 0.165}]
    set xlo [expr {min($riser, $spine(data)) - 0.165}]
    set xhi [expr {max($riser, $spine(data)) + 0.165}]
    rect m4 $xlo [expr {$cap_via - 0.165}] $xhi [expr {$cap_via + 0.165}]
    via3 $spine(data) $cap_via

    # bottom plate to the vss rail
    set outer [expr {$axis + $side * 15.1}]
    set inner [expr {$outer - $side * 0.6}]
    rect m3 [expr {min($outer, $inner) - 0.165}] [expr {$mim + 8.9}] \
        [expr {max($outer, $inner) + 0.165}] [expr {$y1 + 0.165}]
    via12 $outer $y1
    via12 $inner $y1
    m2h $y1 $outer $inner
}

proc draw_buffers {y0} {
    set axis 24.1
    set half 15.8
    set mim [expr {$y0 + 0.4}]
    set y1 [expr {$mim + 9.9}]
    set y2 [expr {$y1 + 7.5}]
    set y3 [expr {$y2 + 9.55}]
    set y4 [expr {$y3 + 6.75}]
    set y5 [expr {$y4 + 2.55}]
    set y6 [expr {$y5 + 2.55}]
    set top [expr {$y6 + 3.5}]
    set xl [expr {$axis - $half}]
    set xr [expr {$axis + $half}]

    # corridor tracks
    # the level tracks run under the left cap to spines beside the axis, so that both inputs
    # see nearly the same wiring, and the spines pass between the caps clear of capm.
    # data_n crosses the p half on the lower of the top tracks, next to the p loads' gate
    # track, because that order evens out the extracted data_p and data_n loads.
    set level_p_track [expr {$y0 + 1.5}]
    set level_n_track [expr {$y0 + 1.0}]
    set data_p_track [expr {$y6 + 2.95}]
    set data_n_track [expr {$y6 + 2.45}]

    set rows [dict create mim $mim y1 $y1 y2 $y2 y3 $y3 y4 $y4 y5 $y5 y6 $y6 \
        cap_via [expr {$y1 + 0.55}]]
    dict set rows level_track $level_p_track
    dict set rows data_top $data_p_track
    buf_half $axis -1 $rows
    dict set rows level_track $level_n_track
    dict set rows data_top $data_n_track
    buf_half $axis 1 $rows

    # rails
    rail $y1 0.4 [expr {2 * $axis - 8.7}]
    rail $y2 2.0 $xr
    rail $y3 0.4 [expr {$axis + 11.06}]
    foreach y [list $y4 $y5] {
        rail $y 2.0 $xr
    }
    rail $y6 2.0 [expr {$axis + 12.64}]
    foreach y [list $y1 $y3] {
        via12 0.7 $y
        via12 1.3 $y
    }
    foreach y [list $y2 $y4 $y5 $y6] {
        via12 2.3 $y
        via12 2.9 $y
    }
    # one well over the load rows
    rect nwell [expr {$xl - 0.265}] [expr {$y4 - 0.265}] [expr {$xr + 0.265}] [expr {$y6 + 2.075}]

    # interface spines
    m3v 6.4 $y0 $level_p_track
    via2 6.4 $level_p_track
    m2h $level_p_track 6.4 [expr {$axis - 0.4}]
    via2 [expr {$axis - 0.4}] $level_p_track
    m3v 7.2 $y0 $level_n_track
    via2 7.2 $level_n_track
    m2h $level_n_track 7.2 [expr {$axis + 0.4}]
    via2 [expr {$axis + 0.4}] $level_n_track
    m3v 4.8 $data_p_track $top
    via2 4.8 $data_p_track
    m2h $data_p_track 4.8 [expr {$axis - 1.2}]
    via2 [expr {$axis - 1.2}] $data_p_track
    m3v 5.6 $data_n_track $top
    via2 5.6 $data_n_track
    m2h $data_n_track 5.6 [expr {$axis + 1.2}]
    via2 [expr {$axis + 1.2}] $data_n_track

    set pins [dict create level_p [list 6.4 $y0] level_n [list 7.2 $y0] \
        data_p [list 4.8 $top] data_n [list 5.6 $top]]
    return [dict create top $top pins $pins]
}

# one device at local offset u from a half's outer edge, mirrored when dir is -1
proc slc_mos {name model w ox dir u y} {
    if {$dir > 0} {
        set x0 [expr {$ox + $u}]
    } else {
        set x0 [expr {$ox - $u - 1.58}]
    }
    return [mos $name $model $w 0.15 $x0 $y]
}

proc slc_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc slc_x {ox dir u} {
    return [slc_grid [expr {$ox + $dir * $u}]]
}

# m2 track joining device columns, given as local offsets
proc slc_track {ox dir y columns} {
    set xs {}
    foreach u $columns {
        set x [slc_x $ox $dir $u]
        via1 $x $y
        lappend xs $x
    }
    m2h $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# m2 track from device columns to a spine at local u
proc slc_spine_tap {ox dir y spine columns} {
    set xs [list [slc_x $ox $dir $spine]]
    via2 [lindex $xs 0] $y
    foreach u $columns {
        set x [slc_x $ox $dir $u]
        via1 $x $y
        lappend xs $x
    }
    m2h $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# gate stub straight up into the spine above it
proc slc_gate_via {unit y} {
    tap $unit g $y
    via2 [dict get $unit gx] $y
}

# a gate up to its track, and along it to a spine
proc slc_gate_spine {unit y x} {
    tap $unit g $y
    m2h $y [dict get $unit gx] $x
    via2 $x $y
}

# one slicer and its latch, laid out from the outer edge ox towards the axis
proc slc_half {side ox dir rows top} {
    dict with rows {}

    # spines, as local offsets
    set dn 0.57
    set clk 2.37
    set outn 3.46
    set qb 5.04
    set outp 7.22
    set q 8.8
    set dp 10.11

    # tail and input pair, the pair towards the axis
    set tail [slc_mos slc_tail_$side nfet_01v8_lvt 4 $ox $dir 1.58 $r1]
    set in1 [slc_mos slc_in1_$side nfet_01v8_lvt 2 $ox $dir 3.76 $r1]
    set in2 [slc_mos slc_in2_$side nfet_01v8_lvt 2 $ox $dir 5.34 $r1]
    m1v [slc_x $ox $dir 2.15] $r1 [dict get $tail ylo]
    slc_track $ox $dir [expr {$r1 + 0.9}] {2.59 4.77 5.91}
    slc_spine_tap $ox $dir [expr {$r1 + 1.6}] $dn {4.33}
    slc_spine_tap $ox $dir [expr {$r1 + 1.6}] $dp {6.35}
    # clk leaves straight from the gate contact, to stay below the data_n feed
    via12 [dict get $tail gx] $ytail

    # regeneration nfets
    set latn1 [slc_mos slc_latn1_$side nfet_01v8_lvt 2 $ox $dir 3.76 $r2]
    set latn2 [slc_mos slc_latn2_$side nfet_01v8_lvt 2 $ox $dir 5.34 $r2]
    slc_spine_tap $ox $dir [expr {$r2 + 0.9}] $outn {4.33}
    slc_spine_tap $ox $dir [expr {$r2 + 0.9}] $outp {6.35}
    slc_spine_tap $ox $dir [expr {$r2 + 1.6}] $dn {4.77}
    slc_spine_tap $ox $dir [expr {$r2 + 1.6}] $dp {5.91}
    slc_gate_spine $latn1 [expr {$r2 + 3.7}] [slc_x $ox $dir $outp]
    slc_gate_spine $latn2 [expr {$r2 + 4.2}] [slc_x $ox $dir $outn]

    # regeneration and precharge pfets
    set pre3 [slc_mos slc_pre3_$side pfet_01v8 0.5 $ox $dir 0 $r3]
    set pre1 [slc_mos slc_pre1_$side pfet_01v8 0.5 $ox $dir 1.58 $r3]
    set latp1 [slc_mos slc_latp1_$side pfet_01v8 1 $ox $dir 3.76 $r3]
    set latp2 [slc_mos slc_latp2_$side pfet_01v8 1 $ox $dir 5.34 $r3]
    set pre2 [slc_mos slc_pre2_$side pfet_01v8 0.5 $ox $dir 7.52 $r3]
    set pre4 [slc_mos slc_pre4_$side pfet_01v8 0.5 $ox $dir 9.1 $r3]
    foreach u {1.01 2.15 4.77 5.91 8.53 9.67} {
        m1v [slc_x $ox $dir $u] $r3 [expr {$r3 + 0.475}]
    }
    set y [expr {$r3 + 0.725}]
    via12 [slc_x $ox $dir $dn] $y
    via12 [slc_x $ox $dir $dp] $y
    slc_spine_tap $ox $dir $y $outn {2.59 4.33}
    slc_spine_tap $ox $dir $y $outp {6.35 8.09}
    set y [expr {$r3 + 2.75}]
    foreach unit [list $pre3 $pre1 $pre2 $pre4] { tap $unit g $y }
    via2 [slc_x $ox $dir $clk] $y
    m2h $y [dict get $pre3 gx] [dict get $pre4 gx]
    slc_gate_spine $latp1 [expr {$r3 + 3.25}] [slc_x $ox $dir $outp]
    slc_gate_spine $latp2 [expr {$r3 + 3.75}] [slc_x $ox $dir $outn]

    # latch nfets, shifted so that the s_b and r_b gates sit under the outn and outp spines
    set nq1 [slc_mos slc_nq1_$side nfet_01v8_lvt 4 $ox $dir 2.67 $r4]
    set nq2 [slc_mos slc_nq2_$side nfet_01v8_lvt 4 $ox $dir 4.25 $r4]
    set nqb1 [slc_mos slc_nqb1_$side nfet_01v8_lvt 2 $ox $dir 6.43 $r4]
    set nqb2 [slc_mos slc_nqb2_$side nfet_01v8_lvt 2 $ox $dir 8.01 $r4]
    m1v [slc_x $ox $dir 5.26] $r4 [expr {$r4 + 0.475}]
    m1v [slc_x $ox $dir 9.02] $r4 [expr {$r4 + 0.475}]
    slc_track $ox $dir [expr {$r4 + 0.9}] {3.68 4.82}
    slc_track $ox $dir [expr {$r4 + 0.9}] {7.44 8.58}
    slc_spine_tap $ox $dir [expr {$r4 + 1.5}] $q {3.24}
    slc_spine_tap $ox $dir [expr {$r4 + 2.05}] $qb {7.0}
    set y [expr {$r4 + 5.7}]
    foreach unit [list $nq1 $nq2 $nqb1 $nqb2] { slc_gate_via $unit $y }

    # latch pfets
    set pq1 [slc_mos slc_pq1_$side pfet_01v8 3.5 $ox $dir 2.67 $r5]
    set pq2 [slc_mos slc_pq2_$side pfet_01v8 2.5 $ox $dir 4.25 $r5]
    set pqb1 [slc_mos slc_pqb1_$side pfet_01v8 4.5 $ox $dir 6.43 $r5]
    set pqb2 [slc_mos slc_pqb2_$side pfet_01v8 3 $ox $dir 8.01 $r5]
    foreach u {3.24 5.26 7.0 9.02} {
        m1v [slc_x $ox $dir $u] $r5 [expr {$r5 + 0.475}]
    }
    slc_spine_tap $ox $dir [expr {$r5 + 1.0}] $q {3.68 4.82}
    slc_spine_tap $ox $dir [expr {$r5 + 1.6}] $qb {7.44 8.58}
    set y [expr {$r5 + 6.25}]
    foreach unit [list $pq1 $pq2 $pqb1 $pqb2] { slc_gate_via $unit $y }

    # spines
    set ydn [expr {$r1 + 1.6}]
    m3v [slc_x $ox $dir $dn] $ydn [expr {$r3 + 0.725}]
    m3v [slc_x $ox $dir $dp] $ydn [expr {$r3 + 0.725}]
    m3v [slc_x $ox $dir $outn] [expr {$r2 + 0.9}] $y
    m3v [slc_x $ox $dir $outp] [expr {$r2 + 0.9}] $y
    m3v [slc_x $ox $dir $qb] [expr {$r4 + 2.05}] $y
    m3v [slc_x $ox $dir $q] [expr {$r4 + 1.5}] $top
    m3v [slc_x $ox $dir $clk] $ytail $top

    return [dict create in1 $in1 in2 $in2 clk [slc_x $ox $dir $clk] q [slc_x $ox $dir $q]]
}

proc draw_slicers {y0} {
    set r1 [expr {$y0 + 1.0}]
    set r2 [expr {$r1 + 6.3}]
    set r3 [expr {$r2 + 4.7}]
    set r4 [expr {$r3 + 4.3}]
    set r5 [expr {$r4 + 6.3}]
    set top [slc_grid [expr {$r5 + 6.8}]]
    set rows [dict create r1 $r1 r2 $r2 r3 $r3 r4 $r4 r5 $r5 ytail [expr {$r1 + 4.8}]]

    # even half on the left, odd half its mirror image about xa
    set half 10.68
    set even_edge 8.4
    set xa [slc_x $even_edge 1 [expr {$half + 0.3}]]
    set odd_edge [slc_x $even_edge 1 [expr {2 * $half + 0.6}]]
    set even [slc_half e $even_edge 1 $rows $top]
    set odd [slc_half o $odd_edge -1 $rows $top]

    # rails
    foreach {y supply} [list $r1 vss $r2 vss $r3 vdd $r4 vss $r5 vdd] {
        if {$supply eq "vss"} {
            rail $y 0.4 $odd_edge
            via12 0.7 $y
            via12 1.3 $y
        } else {
            rail $y 2.0 $odd_edge
            via12 2.3 $y
            via12 2.9 $y
        }
    }

    # one well over each pfet row, bridging the gaps between groups
    rect nwell [expr {$even_edge - 0.265}] [expr {$r3 - 0.265}] [expr {$odd_edge + 0.265}] [expr {$r3 + 2.575}]
    set x1 [expr {$even_edge + 2.67 - 0.265}]
    rect nwell $x1 [expr {$r5 - 0.265}] [expr {2 * $xa - $x1}] [expr {$r5 + 6.085}]

    # data inputs
    # Each net rises on xa and branches to mirror-image gates, so both slicers see the same route.
    # The two risers share xa, so data_p crosses under row 1 and data_n above the pair. The data_n
    # branch runs 1.19 higher than data_p's, which makes up for its pin 0.8 and its gate 1.58 nearer
    # the axis, and both routes are 28.47 long from pin to gate along their centrelines.
    set in1_e [dict get $even in1]
    set in2_e [dict get $even in2]
    set in1_o [dict get $odd in1]
    set in2_o [dict get $odd in2]
    set gx1 [dict get $in1_e gx]
    set gx2 [dict get $in2_e gx]
    set yfeed_p [expr {$y0 + 0.5}]
    set yfeed_n [expr {$r1 + 5.3}]
    set ygate_p [expr {$yfeed_n - 0.67}]
    set ygate_n [slc_grid [expr {$ygate_p + ($gx2 - $gx1 + 0.8) / 2.0}]]
    foreach {x yfeed ygate unit_e unit_o} [list 4.8 $yfeed_p $ygate_p $in1_e $in1_o 5.6 $yfeed_n $ygate_n $in2_e $in2_o] {
        m3v $x $y0 $yfeed
        via2 $x $yfeed
        m2h $yfeed $x $xa
        via2 $xa $yfeed
        # as wide as the via pads, because the short data_n riser would leave a notch between them
        m3v $xa $yfeed $ygate 0.33
        via2 $xa $ygate
        tap $unit_e g $ygate
        tap $unit_o g $ygate
        m2h $ygate [dict get $unit_e gx] [dict get $unit_o gx]
    }

    set pins [dict create data_p [list 4.8 $y0] data_n [list 5.6 $y0] \
        clk_e [list [dict get $even clk] $top] q_e [list [dict get $even q] $top] \
        clk_o [list [dict get $odd clk] $top] q_o [list [dict get $odd q] $top]]
    return [dict create top $top pins $pins]
}

# sections stacked from the pad end, joined by the corridor spines

lassign [draw_chain rx_frontend draw_buffers] preamp level buffers
set slicers [draw_slicers [expr {[dict get $buffers top] + $section_gap}]]
foreach net {data_p data_n} { bridge $buffers $slicers $net }

foreach net {pad vref ibias} { pin $net m3 {*}[dict get $preamp pins $net] }
foreach net {clk_e clk_o q_e q_o} { pin $net m3 {*}[dict get $slicers pins $net] }
finish rx_frontend [dict get $slicers top]
quit -noprompt
