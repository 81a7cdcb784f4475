source layout/receiver.tcl

# one terminal of each unit on an m2 track that runs on to a spine
proc stb_track {units terminal y x} {
    foreach unit $units {
        tap $unit $terminal $y
    }
    m2h $y [dict get [lindex $units 0] [expr {$terminal eq "g" ? "gx" : $terminal}]] $x
    via2 $x $y
}

# one strobe clock buffer: rx_clkbuf's two inverters, the second split into units
# the even buffer sits below the odd one, both drawn alike, each with its own mid and output spines
proc stb_buffer {side y0 xmid xout xin} {
    set x 8.6
    set yn $y0
    set yp [expr {$yn + 7.0}]

    # nfets
    set n1 [mos stb_${side}_n1 nfet_01v8 2 0.15 $x $yn]
    set n2a [mos stb_${side}_n2a nfet_01v8 4 0.15 [expr {$x + 2.18}] $yn]
    set n2b [mos stb_${side}_n2b nfet_01v8 4 0.15 [dict get $n2a right] $yn]
    rail $yn 0.4 [expr {[dict get $n2b right] + 0.085}]
    via12 0.7 $yn
    via12 1.3 $yn
    foreach unit [list $n1 $n2a $n2b] {
        m1v [dict get $unit s] $yn [dict get $unit ylo]
    }

    # pfets, all of w 6, so the first inverter's unit shares its ring with the second's
    set p1 [mos stb_${side}_p1 pfet_01v8 6 0.15 $x $yp]
    set p2 {}
    set x0 [dict get $p1 right]
    foreach index {a b c d} {
        set unit [mos stb_${side}_p2$index pfet_01v8 6 0.15 $x0 $yp]
        lappend p2 $unit
        set x0 [dict get $unit right]
    }
    rail $yp 2.0 [expr {$x0 + 0.085}]
    via12 2.3 $yp
    via12 2.9 $yp
    foreach unit [concat [list $p1] $p2] {
        m1v [dict get $unit s] $yp [dict get $unit ylo]
    }

    # mid: first inverter's drains, second inverter's gates
    set ymid_n [expr {$yn + 1.0}]
    set ymid_p [expr {$yp + 2.0}]
    set ygate_n [expr {$yn + 6.1}]
    set ygate_p [expr {$yp + 8.2}]
    stb_track [list $n1] d $ymid_n $xmid
    stb_track [list $p1] d $ymid_p $xmid
    stb_track [list $n2a $n2b] g $ygate_n $xmid
    stb_track $p2 g $ygate_p $xmid
    m3v $xmid $ymid_n $ygate_p

    # output
    set yout_n [expr {$yn + 2.0}]
    set yout_p [expr {$yp + 3.5}]
    stb_track [list $n2a $n2b] d $yout_n $xout
    stb_track $p2 d $yout_p $xout

    # input from its corridor spine
    set yin_n [expr {$yn + 5.6}]
    set yin_p [expr {$yp + 7.7}]
    tap $n1 g $yin_n
    m2h $yin_n $xin [dict get $n1 gx]
    tap $p1 g $yin_p
    m2h $yin_p $xin [dict get $p1 gx]
    via2 $xin $yin_n
    via2 $xin $yin_p

    return [dict create top [expr {$yp + 8.2}] out_bottom $yout_n in_top $yin_p]
}

proc draw_strobe_buffers {y0} {
    set even [stb_buffer e [expr {$y0 + 0.6}] 17.1 17.8 6.4]
    set odd [stb_buffer o [expr {[dict get $even top] + 1.2}] 18.5 19.2 7.2]
    set top [expr {[dict get $odd top] + 0.6}]
    m3v 6.4 $y0 [dict get $even in_top]
    m3v 7.2 $y0 [dict get $odd in_top]
    m3v 17.8 [dict get $even out_bottom] $top
    m3v 19.2 [dict get $odd out_bottom] $top
    set pins [dict create level_p [list 6.4 $y0] level_n [list 7.2 $y0] \
        clk_e [list 17.8 $top] clk_o [list 19.2 $top]]
    return [dict create top $top pins $pins]
}

# the same chain as rx_frontend's, so that the strobe's delay tracks the data's, then the two clock buffers

lassign [draw_chain rx_strobe draw_strobe_buffers] preamp level buffers

pin dqs_pad m3 {*}[dict get $preamp pins pad]
foreach net {vref ibias} { pin $net m3 {*}[dict get $preamp pins $net] }
foreach net {clk_e clk_o} { pin $net m3 {*}[dict get $buffers pins $net] }
finish rx_strobe [dict get $buffers top]
quit -noprompt
