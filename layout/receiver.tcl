# drawing helpers, in microns on the 5 nm grid

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# m1 to m2: m1 pad taller and m2 pad wider than the cut, for the one-direction enclosures
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# wires: horizontal m2 tracks and vertical m3 spines
proc m2h {y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.16}] [expr {$y + $half}]
}

proc m2v {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {min($y1, $y2) - 0.13}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.13}]
}

proc m3v {x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.165}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.165}]
}

proc m3h {y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {min($x1, $x2) - 0.165}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.165}] [expr {$y + $half}]
}

proc m1v {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc m1h {y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# via from an m2 track down to m1 and up to an m3 spine
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# one transistor of one finger in its own guard ring, gate contact on top only
#
# The generator's ring is centred on x0 at the left and x0 + 1.43 + l at the right, on y0 at the
# bottom and y0 + w + 1.26 (nfet) or y0 + w + 1.31 (pfet) at the top, so units placed at that pitch
# share their ring sides. The rings are li only, and rail draws m1 along them, because the
# generator's own m1 strips put their contacts too close where two rings overlap.
# Returned: s, d (column centres), ylo, yhi (diffusion), gx, gy (gate via), top (ring top centre),
# right (ring right centre).
proc mos {name model w l x0 y0} {
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 m 1 \
        topc 1 botc 0 viagb 0 viagt 0
    set pitch [expr {$l + 0.29}]
    set ylo [expr {$y0 + 0.475}]
    set yhi [expr {$ylo + $w}]
    if {[string match pfet* $model]} {
        set top [expr {$y0 + $w + 1.31}]
        set gy [expr {$yhi + 0.32 + 0.05}]
    } else {
        set top [expr {$y0 + $w + 1.26}]
        set gy [expr {$yhi + 0.275 + 0.05}]
    }
    set s [expr {$x0 + 0.57}]
    set d [expr {$s + $pitch}]
    set gx [expr {($s + $d) / 2.0}]
    # gate via sits 50 nm above the pad's centre, where its m1 clears the drain column
    rect m1 [expr {$gx - 0.145}] [expr {$gy - 0.16}] [expr {$gx + 0.145}] [expr {$gy + 0.16}]
    return [dict create s $s d $d ylo $ylo yhi $yhi gx $gx gy $gy top $top right [expr {$x0 + 1.43 + $l}]]
}

# supply rail on a ring's top or bottom side: li, contacts and m1
proc rail {y x1 x2} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# terminal to an m2 track at height y: via1 on the column, or an m1 stub up from the gate
proc tap {unit terminal y} {
    if {$terminal eq "g"} {
        # m1 up from the gate, over the ring's li side, to the track
        set x [dict get $unit gx]
        m1v $x [dict get $unit gy] $y 0.26
        via1 $x $y
    } else {
        set x [dict get $unit $terminal]
        via1 $x $y
    }
    return $x
}

# sections stand this far apart, joined by their corridor spines
set section_gap 1.0

# the amplifier chain that both receivers share, from the pad end: pre-amplifier, rx_level and the
# receiver's own buffer section drawn by the proc named, in a new cell CELL_build
proc draw_chain {cell buffers} {
    global section_gap
    load ${cell}_build -force
    snap internal
    set preamp [draw_preamp 0.0]
    set level [draw_level [expr {[dict get $preamp top] + $section_gap}]]
    set buffer [$buffers [expr {[dict get $level top] + $section_gap}]]
    m3v 4.0 [dict get $preamp top] [expr {[dict get $preamp top] + $section_gap}]
    foreach net {preamp_p preamp_n} { bridge $preamp $level $net }
    foreach net {level_p level_n} { bridge $level $buffer $net }
    return [list $preamp $level $buffer]
}

# joins a net's spine across the gap between two stacked sections
proc bridge {below above net} {
    set from [dict get $below pins $net]
    set to [dict get $above pins $net]
    if {abs([lindex $from 0] - [lindex $to 0]) > 0.001} {
        error "$net leaves at x [lindex $from 0] and arrives at x [lindex $to 0]"
    }
    m3v [lindex $from 0] [lindex $from 1] [lindex $to 1]
}

# supply spines over the whole height, supply ports, then the flat cell and its GDS in build/gds
proc finish {cell top} {
    m3v 1.0 0.0 $top 1.2
    m3v 2.6 0.0 $top 1.2
    pin vss m3 1.0 0.0
    pin vdd m3 2.6 0.0
    select top cell
    flatten $cell
    load $cell
    file mkdir build/gds
    gds write build/gds/$cell.gds
}

proc pre_flip {unit} {
    set left [dict get $unit s]
    dict set unit s [dict get $unit d]
    dict set unit d $left
    return $unit
}

# gate stub gets an mcon where it crosses the ring's top side, which ties it to vss
proc pre_dummy {name model w l x0 y0} {
    set unit [mos $name $model $w $l $x0 $y0]
    m1v [dict get $unit s] $y0 [dict get $unit ylo]
    m1v [dict get $unit d] $y0 [dict get $unit ylo]
    set gx [dict get $unit gx]
    set top [dict get $unit top]
    m1v $gx [dict get $unit gy] [expr {$top + 0.2}] 0.26
    rect mcon [expr {$gx - 0.085}] [expr {$top - 0.085}] [expr {$gx + 0.085}] [expr {$top + 0.085}]
    return $unit
}

# inner gates of a pair take the lower track, and their stubs run on to the upper one so that
# both gates of the pair carry the same m1 and cross the other side's track once
proc pre_gates {pair ylower yupper} {
    foreach key {a1 a2} {
        tap [dict get $pair $key] g $yupper
    }
    foreach key {b1 b2} {
        set x [tap [dict get $pair $key] g $ylower]
        m1v $x $ylower [expr {$yupper + 0.16}] 0.26
    }
}

proc pre_vss {y x2} {
    rail $y 0.4 $x2
    via12 0.7 $y
    via12 1.3 $y
}

# dummy, a1 b1 b2 a2, dummy, mirrored about the centre
# b1 and a2 are flipped so that every drain column sits between its own source and the
# other side's drain, which gives both drains the same neighbours
proc pre_pair {prefix model a b x0 y0} {
    set pitch 1.73
    set units [dict create]
    dict set units dl [pre_dummy ${prefix}_dl $model 5 0.3 $x0 $y0]
    foreach key {a1 b1 b2 a2} name [list ${a}_a ${b}_a ${b}_b ${a}_b] index {1 2 3 4} {
        set unit [mos $name $model 5 0.3 [expr {$x0 + $index * $pitch}] $y0]
        if {$index % 2 == 0} {
            set unit [pre_flip $unit]
        }
        dict set units $key $unit
    }
    dict set units dr [pre_dummy ${prefix}_dr $model 5 0.3 [expr {$x0 + 5 * $pitch}] $y0]
    return $units
}

proc draw_preamp {y0} {
    set xvref 22.74
    set xpad 26.2
    set xtail1 24.47
    set xtail2 15.5

    # bias mirror row, mirrored about the reference
    set ym [expr {$y0 + 0.3}]
    set ybias [expr {$ym + 2.0}]
    set ytail2 [expr {$ym + 3.0}]
    set ytail1 [expr {$ym + 4.0}]
    set left [pre_dummy pre_mirror_dl nfet_01v8 8 0.5 8.3 $ym]
    set x0 [dict get $left right]
    set count [dict create tail1 0 tail2 0]
    set drains [dict create tail1 {} tail2 {}]
    foreach net {tail1 tail2 tail1 tail2 ref tail2 tail1 tail2 tail1} index {1 2 3 4 5 6 7 8 9} {
        if {$net eq "ref"} {
            set name pre_ref
        } else {
            set name pre_${net}_[dict get $count $net]
            dict incr count $net
        }
        set unit [mos $name nfet_01v8 8 0.5 $x0 $ym]
        if {$index > 5} {
            set unit [pre_flip $unit]
        }
        m1v [dict get $unit s] $ym [dict get $unit ylo]
        set ygate [expr {[dict get $unit top] + 0.3}]
        set xgate [tap $unit g $ygate]
        if {$net eq "ref"} {
            set xref [tap $unit d $ybias]
        } else {
            dict lappend drains $net [tap $unit d [set y$net]]
        }
        set x0 [dict get $unit right]
    }
    set right [pre_dummy pre_mirror_dr nfet_01v8 8 0.5 $x0 $ym]
    pre_vss $ym [expr {[dict get $right right] + 0.085}]

    # reference drain and mirror gates to the ibias spine
    m2h $ybias 4.0 $xref
    via2 4.0 $ybias
    m2h $ygate 4.0 $xgate
    via2 4.0 $ygate

    # tail tracks
    m2h $ytail1 [lindex [dict get $drains tail1] 0] [lindex [dict get $drains tail1] end]
    m2h $ytail2 [lindex [dict get $drains tail2] 0] [lindex [dict get $drains tail2] end]
    via2 $xtail1 $ytail1
    via2 $xtail2 $ytail2

    # input row, second stage on the left
    set yi [expr {[dict get $right top] + 0.9}]
    set ysource [expr {$yi + 1.0}]
    set ylow [expr {$yi + 3.0}]
    set yhigh [expr {$yi + 3.6}]
    set second [pre_pair pre_in2 nfet_01v8 pre_in2p pre_in2n 8.3 $yi]
    set first [pre_pair pre_in1 nfet_01v8_lvt pre_in1n pre_in1p 19.28 $yi]
    pre_vss $yi [expr {[dict get $first dr right] + 0.085}]
    set ygl [expr {[dict get $first a1 top] + 0.3}]
    set ygh [expr {$ygl + 0.6}]

    # tails
    foreach stage [list $second $first] spine [list $xtail2 $xtail1] {
        set xs [list $spine]
        foreach key {a1 b1 b2 a2} {
            lappend xs [tap [dict get $stage $key] s $ysource]
        }
        m2h $ysource [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    via2 $xtail2 $ysource
    via2 $xtail1 $ysource
    m3v $xtail2 $ytail2 $ysource
    m3v $xtail1 $ytail1 $ysource

    # first stage gates
    # pad and vref rise over the ring sides either side of the pair centre, so each gate track
    # only spans its own gates
    pre_gates $first $ygl $ygh
    m2h $ygh [dict get $first a1 gx] [dict get $first a2 gx]
    m2h $ygl [dict get $first b1 gx] $xpad
    via2 $xvref $ygh
    via2 $xpad $ygl
    m3v $xvref $y0 $ygh
    m3v $xpad $y0 $ygh

    # loads
    set yr [expr {$ygh + 0.6}]
    set yterm [expr {$yr + 1.6}]
    set yvdd [expr {$yr + 7.2}]
    set loads [dict create]
    foreach name {load2n load2p load1p load1n} x0 {11.08 14.08 16.86 18.68} {
        box [um $x0] [um $yr] [um $x0] [um $yr]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 pre_$name l 3.5
        dict set loads $name [expr {$x0 + 0.91}]
    }
    pre_vss $yr 20.585
    m1h $yvdd 2.0 20.585 0.3
    via12 2.3 $yvdd
    via12 2.9 $yvdd

    # mid nets
    set xmidp [dict get $loads load1p]
    set xmidn [dict get $loads load1n]
    foreach key {a1 a2} { tap [dict get $first $key] d $ylow }
    foreach key {b1 b2} { tap [dict get $first $key] d $yhigh }
    m2h $ylow $xmidp [dict get $first a2 d]
    m2h $yhigh $xmidn [dict get $first b2 d]
    via2 $xmidp $ylow
    via2 $xmidn $yhigh
    pre_gates $second $ygl $ygh
    m2h $ygh [dict get $second a1 gx] $xmidp
    m2h $ygl [dict get $second b1 gx] $xmidn
    via2 $xmidp $ygh
    via2 $xmidn $ygl

    # outputs
    # the output spines climb past the loads and turn into the corridor just below the top
    # edge, which keeps the corridor spines short beside ibias
    set xoutp [dict get $loads load2p]
    set xoutn [dict get $loads load2n]
    foreach key {a1 a2} { tap [dict get $second $key] d $ylow }
    foreach key {b1 b2} { tap [dict get $second $key] d $yhigh }
    m2h $ylow [dict get $second a1 d] [dict get $second a2 d]
    m2h $yhigh [dict get $second b1 d] $xoutp
    via2 $xoutn $ylow
    via2 $xoutp $yhigh
    set top [expr {$yr + 9.3}]
    set youtn [expr {$yr + 8.2}]
    set youtp [expr {$yr + 8.8}]
    m3v $xoutp $yhigh $youtp
    m3v $xoutn $ylow $youtn
    m2h $youtp 4.8 $xoutp
    m2h $youtn 5.6 $xoutn
    foreach x [list $xoutp 4.8] { via2 $x $youtp }
    foreach x [list $xoutn 5.6] { via2 $x $youtn }
    m3v 4.8 $youtp $top
    m3v 5.6 $youtn $top

    foreach x [list $xoutp $xoutn $xmidp $xmidn] {
        via12 $x $yterm
    }
    m3v $xmidp $ylow $yterm
    m3v $xmidn $yhigh $yterm
    m3v 4.0 $y0 $top

    set pins [dict create pad [list $xpad $y0] vref [list $xvref $y0] ibias [list 4.0 $y0] \
        preamp_p [list 4.8 $top] preamp_n [list 5.6 $top]]
    return [dict create top $top pins $pins]
}

proc level_swap {unit} {
    set left [dict get $unit s]
    dict set unit s [dict get $unit d]
    dict set unit d $left
    return $unit
}

proc level_unit {name model w l x0 y0 xc side {flip 0}} {
    # side b is mirrored about xc, with s and d swapped so that both sides use the same keys
    if {$side eq "a"} {
        set unit [mos $name $model $w $l $x0 $y0]
    } else {
        set unit [level_swap [mos $name $model $w $l [expr {2 * $xc - $x0 - 1.43 - $l}] $y0]]
    }
    if {$flip} {
        set unit [level_swap $unit]
    }
    return $unit
}

proc level_supply {unit column rail} {
    m1v [dict get $unit $column] $rail [dict get $unit ylo]
}

proc level_dummy {unit rail} {
    set s [dict get $unit s]
    set gx [dict get $unit gx]
    set ylo [dict get $unit ylo]
    level_supply $unit s $rail
    level_supply $unit d $rail
    # gate pad strapped to the s column, widened only away from the d column
    if {$s < $gx} {
        set x1 [expr {$s - 0.115}]
        set x2 [expr {max($s + 0.115, $gx - 0.145)}]
    } else {
        set x1 [expr {min($s - 0.115, $gx + 0.145)}]
        set x2 [expr {$s + 0.115}]
    }
    rect m1 $x1 $ylo $x2 [expr {[dict get $unit gy] + 0.16}]
}

proc level_rail {net y x2} {
    if {$net eq "vss"} {
        rail $y 0.4 $x2
        via12 0.7 $y
        via12 1.3 $y
    } else {
        rail $y 2.0 $x2
        via12 2.3 $y
        via12 2.9 $y
    }
}

# drain column strapped to its own gate pad
proc level_diode {unit} {
    set d [dict get $unit d]
    set gx [dict get $unit gx]
    set gy [dict get $unit gy]
    rect m1 [expr {$d - 0.115}] [dict get $unit yhi] [expr {$d + 0.115}] [expr {$gy + 0.115}]
    # bridge reaches below the pad, because the kit's gate m1 starts 5 nm under it and would leave a notch
    rect m1 [expr {min($d - 0.115, $gx)}] [expr {$gy - 0.2}] [expr {max($d + 0.115, $gx)}] [expr {$gy + 0.115}]
}

# column of the lower row to the column of the upper row at the same x
proc level_link {lower upper terminal} {
    set x [dict get $lower $terminal]
    set y1 [expr {[dict get $lower yhi] - 0.2}]
    set y2 [expr {[dict get $upper ylo] + 0.2}]
    via1 $x $y1
    via1 $x $y2
    m2v $x $y1 $y2
}

# column end to a track at y: via1 on the column and m2 to the track
proc level_stub {unit terminal y_column y} {
    set x [dict get $unit $terminal]
    via1 $x $y_column
    m2v $x $y_column $y
    return $x
}

# gate to a track at y, the via set off by dx so that its m2 clears the unit's d column
proc level_gate {unit y dx} {
    set gx [dict get $unit gx]
    set x [expr {$gx + $dx}]
    m1v $gx [dict get $unit gy] $y 0.26
    m1h $y $gx $x 0.32
    via12 $x $y
    return $x
}

proc draw_level {y0} {
    # axis between comparator a (left) and b (right)
    set xc 20.46

    # row and track heights
    set y_tail [expr {$y0 + 0.6}]
    set y_bias [expr {$y_tail + 9.61}]
    set y_taila [expr {$y_bias + 0.6}]
    set y_tailb [expr {$y_taila + 0.55}]
    set y_n [expr {$y_tailb + 0.5}]
    set top_n [expr {$y_n + 3.26}]
    set y_sink [expr {$top_n + 0.25}]
    set y_track(inp) [expr {$top_n + 0.55}]
    set y_track(inn) [expr {$top_n + 1.45}]
    set y_gain [expr {$top_n + 2.35}]
    set y_p [expr {$y_gain + 0.55}]
    set top [format %.3f [expr {$y_p + 7.71}]]

    # tail row, a b b a between dummies
    foreach side {a b} index {1 2} {
        set x0 [expr {$xc - 5.79}]
        foreach name [list dummy_tail$index taila$index tailb$index] {
            set tail($name) [level_unit level_$name nfet_01v8 8 0.5 $x0 $y_tail $xc $side]
            set x0 [expr {$x0 + 1.93}]
        }
    }
    level_rail vss $y_tail [expr {$xc + 5.79}]
    level_dummy $tail(dummy_tail1) $y_tail
    level_dummy $tail(dummy_tail2) $y_tail
    foreach name {taila1 tailb1 tailb2 taila2} {
        level_supply $tail($name) s $y_tail
    }

    # bias gates on an m1 bar above the tail row
    set x_bias [expr {$xc - 4.5}]
    foreach name {taila1 tailb1 tailb2 taila2} {
        m1v [dict get $tail($name) gx] [dict get $tail($name) gy] $y_bias 0.26
    }
    m1h $y_bias $x_bias [dict get $tail(taila2) gx] 0.26
    via1 $x_bias $y_bias
    m2h $y_bias 4.0 $x_bias
    via2 4.0 $y_bias
    m3v 4.0 $y0 $y_bias

    foreach side {a b} k {1 -1} {
        # nfet row: inverter at the axis, input pair between dummies, then pull and diode
        set invn [level_unit level_inv${side}n nfet_01v8 1 0.15 [expr {$xc - 1.58}] $y_n $xc $side]
        set x0 [expr {$xc - 3.76}]
        foreach name [list in${side}_dummy1 in${side}2 in${side}1 in${side}_dummy2] {
            set unit($name) [level_unit level_$name nfet_01v8 2 0.15 $x0 $y_n $xc $side]
            set x0 [expr {$x0 - 1.58}]
        }
        set in1 $unit(in${side}1)
        set in2 $unit(in${side}2)
        set pull [level_unit level_pull$side nfet_01v8 2 0.3 [expr {$xc - 10.23}] $y_n $xc $side 1]
        set diode [level_unit level_diode$side nfet_01v8 2 0.3 [expr {$xc - 11.96}] $y_n $xc $side]
        level_dummy $unit(in${side}_dummy1) $y_n
        level_dummy $unit(in${side}_dummy2) $y_n
        foreach device [list $invn $pull $diode] {
            level_supply $device s $y_n
        }

        # pfet row: inverter at the axis, then push, mirror and copy
        set invp [level_unit level_inv${side}p pfet_01v8 3 0.15 [expr {$xc - 1.58}] $y_p $xc $side]
        set x0 [expr {$xc - 3.76}]
        foreach name [list push$side mir${side}2 mir${side}1] {
            set unit($name) [level_unit level_$name pfet_01v8 6 0.15 $x0 $y_p $xc $side]
            set x0 [expr {$x0 - 1.58}]
        }
        set push $unit(push$side)
        set mir1 $unit(mir${side}1)
        set mir2 $unit(mir${side}2)
        set copy [level_unit level_copy$side pfet_01v8 6 0.15 $x0 $y_p $xc $side 1]
        foreach device [list $invp $push $mir2 $mir1 $copy] {
            level_supply $device s $y_p
        }
        set x_gap [expr {$xc - $k * 1.88}]
        rect nwell [expr {$x_gap - 0.3}] [expr {$y_p - 0.265}] [expr {$x_gap + 0.3}] \
            [expr {[dict get $invp top] + 0.265}]

        # mirror and comparator nodes: pair drains straight up to the pfet drains
        level_link $in1 $mir1 d
        level_link $in2 $mir2 d
        set gy [dict get $mir2 gy]
        m1h $gy [dict get $copy gx] [dict get $mir2 gx]
        level_diode $mir1

        # push gate: the drain column steps toward the axis to clear the mirror gate pad
        set d [dict get $mir2 d]
        set x1 [expr {$d + $k * 0.065}]
        set x2 [expr {$d + $k * 0.295}]
        rect m1 [expr {min($x1, $x2)}] [expr {[dict get $mir2 yhi] - 0.3}] \
            [expr {max($x1, $x2)}] [expr {$gy + 0.115}]
        m1h $gy $x1 [dict get $push gx]

        # sink node: diode and pull gates on one bar, copy drain above
        level_diode $diode
        m1h [dict get $pull gy] [dict get $diode gx] [dict get $pull gx]
        set x_copy [dict get $copy d]
        m1v [dict get $pull gx] [dict get $pull gy] $y_sink 0.26
        m1h $y_sink [dict get $pull gx] $x_copy
        via1 $x_copy $y_sink
        level_stub $copy d [expr {[dict get $copy ylo] + 0.2}] $y_sink

        # gain node
        m1h [dict get $invp gy] [dict get $push d] [dict get $invp gx]
        set x_pull [level_stub $pull d [expr {[dict get $pull yhi] - 0.2}] $y_gain]
        via2 $x_pull $y_gain
        set x_push [level_stub $push d [expr {[dict get $push ylo] + 0.2}] $y_gain]
        via2 $x_push $y_gain
        set x_invn [level_gate $invn $y_gain [expr {-$k * 0.81}]]
        m3h $y_gain $x_pull $x_invn

        # inputs
        set net(1) [expr {$side eq "a" ? "inn" : "inp"}]
        set net(2) [expr {$side eq "a" ? "inp" : "inn"}]
        lappend gates($net(1)) [level_gate $in1 $y_track($net(1)) [expr {-$k * 0.32}]]
        lappend gates($net(2)) [level_gate $in2 $y_track($net(2)) [expr {-$k * 0.32}]]

        # tail node stubs from the pair sources
        foreach device [list $in1 $in2] {
            lappend tail_stubs($side) [level_stub $device s [expr {[dict get $device ylo] + 0.2}] \
                [expr {$side eq "a" ? $y_taila : $y_tailb}]]
        }

        # output: inverter drains joined, then up beside the axis and over to the corridor
        level_link $invn $invp d
        set x_out [dict get $invp d]
        set y_out [expr {$side eq "a" ? $y_p + 5.5 : $y_p + 4.9}]
        set x_port [expr {$side eq "a" ? 7.2 : 6.4}]
        set y_column [expr {[dict get $invp yhi] - 0.2}]
        via12 $x_out $y_column
        m3v $x_out $y_column $y_out
        via2 $x_out $y_out
        m2h $y_out $x_out $x_port
        via2 $x_port $y_out
        m3v $x_port $y_out $top
    }

    level_rail vss $y_n [expr {$xc + 11.96}]
    level_rail vdd $y_p [expr {$xc + 8.5}]

    # tail nodes: taila on m3 across the axis, tailb on m2
    foreach name {taila1 taila2} {
        lappend tail_stubs(a) [level_stub $tail($name) d [expr {[dict get $tail($name) yhi] - 0.2}] $y_taila]
    }
    foreach x $tail_stubs(a) {
        via2 $x $y_taila
    }
    m3h $y_taila [tcl::mathfunc::min {*}$tail_stubs(a)] [tcl::mathfunc::max {*}$tail_stubs(a)]
    foreach name {tailb1 tailb2} {
        lappend tail_stubs(b) [level_stub $tail($name) d [expr {[dict get $tail($name) yhi] - 0.2}] $y_tailb]
    }
    m2h $y_tailb [tcl::mathfunc::min {*}$tail_stubs(b)] [tcl::mathfunc::max {*}$tail_stubs(b)]

    # inputs from the corridor, m2 across it and m3 over the section
    foreach name {inp inn} x_spine {4.8 5.6} {
        set y $y_track($name)
        m3v $x_spine $y0 $y
        via2 $x_spine $y
        m2h $y $x_spine 8.3
        via2 8.3 $y
        m3h $y 8.3 [tcl::mathfunc::max {*}$gates($name)]
    }

    set pins [dict create ibias [list 4.0 $y0] preamp_p [list 4.8 $y0] preamp_n [list 5.6 $y0] \
        level_p [list 6.4 $top] level_n [list 7.2 $top]]
    return [dict create top $top pins $pins]
}
