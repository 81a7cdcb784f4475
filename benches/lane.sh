#!/usr/bin/env bash
# The whole transistor lane at one corner: ZQ and Vref codes from DC sweeps, the
# transmitter's pad timing for the neighbours, then PRBS7 from die A to die B.
# Only "name = value" lines go to stdout; everything else goes to the run folder.
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
bin=$root/build/bin
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

words=34
segments=${LANE_SEGMENTS:-2}
skip=16
ui=625e-12
clock_start=2e-9
data_offset=300e-12
rx_bias=50u
strobe_bias=50u
slicer_p="v(xlane.xdq_rx_b.xfe.data_p)"
slicer_n="v(xlane.xdq_rx_b.xfe.data_n)"
slicer_inputs="$slicer_p $slicer_n"

fail() {
    echo "lane: $*" >&2
    exit 1
}

for tool in lanestim lanestitch lanemeas legtable vrefsteps; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is not built (make tools)"
done
[ -f "$cells" ] || fail "kit cells not found"

# ngspice run in its own folder, settings as signoff's own runs
simulate() {
    local name=$1
    local folder=$run/$name
    cat >"$folder/.spiceinit" <<'EOF'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
EOF
    (cd "$folder" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b deck.sp >log.txt 2>&1) ||
        fail "ngspice failed in $name (see $folder/log.txt)"
    if grep -Eiq '^(error|.*fatal)|simulation\(s\) aborted|timestep too small|singular matrix' "$folder/log.txt"; then
        fail "ngspice reported an error in $name (see $folder/log.txt)"
    fi
}

# deck body of a committed bench, without its title line
body() {
    tail -n +2 "$1"
}

deck_start() {
    local name=$1
    mkdir -p "$run/$name"
    {
        echo "* lane $name at $corner"
        echo ".include $header"
        echo ".include $netlist"
    } >"$run/$name/deck.sp"
}

figure() {
    local file=$1 name=$2
    local value
    value=$(sed -n "s/^ *$name *= *\([-+0-9.eE]*\) *$/\1/p" "$file" | tail -n 1)
    [ -n "$value" ] || fail "$name missing from $file"
    echo "$value"
}

bits_of() {
    local code=$1 prefix=$2
    local i level
    for i in 0 1 2 3 4 5; do
        level=0
        (((code >> i) & 1)) && level={vdd}
        echo "v$prefix$i $prefix$i 0 $level"
    done
}

# ZQ codes from the leg table
deck_start legs
body "$root/benches/leg_table.sp" >>"$run/legs/deck.sp"
simulate legs
"$bin/legtable" "$run/legs" >"$run/legs/codes.txt" || fail "legtable failed"
pu_code=$(figure "$run/legs/codes.txt" pu_code)
pd_code=$(figure "$run/legs/codes.txt" pd_code)

codes() {
    bits_of "$pu_code" pu_code
    bits_of "$pd_code" pd_code
    local i
    for i in 0 1 2 3 4 5 6; do echo "vleg_en$i leg_en$i 0 {vdd}"; done
}

# far-pad levels for a zero and a one, die B terminating
deck_start levels
{
    echo ".include $root/channel/chan_pkg.spice"
    echo ".param vdd=$vdd"
    echo "vddq vddq 0 {vdd}"
    codes
    for side in a b; do
        echo "xesd_$side pad_$side vddq 0 io_esd"
        echo "rnb1_$side nb1_$side vddq 34"
        echo "rnb2_$side nb2_$side vddq 34"
    done
    echo "xdrv_a pad_a pu_on_b pd_on pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq 0 tx_drv"
    echo "xdrv_b pad_b 0 0 pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq 0 tx_drv"
    echo "xchan nb1_a pad_a nb2_a nb1_b pad_b nb2_b 0 chan_pkg"
    echo "vpu pu_on_b 0 {vdd}"
    echo "vpd pd_on 0 {vdd}"
    echo ".control"
    echo "op"
    echo "echo far_zero_v = \$&v(pad_b)"
    echo "echo near_zero_v = \$&v(pad_a)"
    echo "alter vpu dc=0"
    echo "alter vpd dc=0"
    echo "op"
    echo "echo far_one_v = \$&v(pad_b)"
    echo ".endc"
    echo ".end"
} >>"$run/levels/deck.sp"
simulate levels
far_zero=$(figure "$run/levels/log.txt" far_zero_v)
far_one=$(figure "$run/levels/log.txt" far_one_v)
near_zero=$(figure "$run/levels/log.txt" near_zero_v)

# Vref code nearest the far-pad mid level, from the tap table
deck_start taps
body "$root/benches/vref.sp" >>"$run/taps/deck.sp"
simulate taps
mid=$(awk -v zero="$far_zero" -v one="$far_one" 'BEGIN { printf "%.6f", (zero + one) / 2 }')
"$bin/vrefsteps" "$run/taps/vref.dat" --nearest "$mid" >"$run/taps/codes.txt" || fail "vrefsteps failed"
vref_code=$(figure "$run/taps/codes.txt" nearest_code)

# bench clocks: 50 ohm sources with 50 ps edges through kit inverters, so each
# source sends the complement of its clock
clock() {
    local name=$1 period=$2 delay=$3 phase=$4
    local low=0 high={vdd}
    [ "$phase" = b ] && { low={vdd}; high=0; }
    echo "v${name}_src ${name}_src 0 pulse($high $low {$delay} 50p 50p {$period/2-50p} $period)"
    echo "r${name}_src ${name}_src ${name}_in 50"
    echo "x${name}_inv ${name}_in 0 0 vbench vbench $name sky130_fd_sc_hd__inv_4"
}

inverted_input() {
    local name=$1
    echo "r${name}_src ${name}_src ${name}_in 50"
    echo "x${name}_inv ${name}_in 0 0 vbench vbench $name sky130_fd_sc_hd__inv_4"
}

supplies="vdd_ser_a vdd_predrv_a vddq_a vdd_dqs_tx_a vddq_dqs_a
vdd_predrv_b vddq_b vdd_dqs_tx_b vddq_dqs_b vdd_rx_b vdd_strobe_b vddq_vref_b vddq_dqs_vref_b vdd_load_b"

sources() {
    echo ".include $root/channel/chan_pkg.spice"
    for file in "$root"/spice/top/*.spice; do echo ".include $file"; done
    echo ".include $cells"
    echo ".param vdd=$vdd"
    echo "vbench vbench 0 {vdd}"
    echo "vterm vterm 0 {vdd}"
    for supply in $supplies; do echo "v_$supply $supply 0 {vdd}"; done

    clock clk800 1.25n "$clock_start" a
    clock clk800b 1.25n "$clock_start" b
    clock clk800q 1.25n "$clock_start+312.5p" a
    clock clk800qb 1.25n "$clock_start+312.5p" b
    clock clk400 2.5n "$clock_start" a
    clock clk400b 2.5n "$clock_start" b
    clock clk200 5n "$clock_start" a
    clock clk200b 5n "$clock_start" b
    for lane in 0 1 2 3 4 5 6 7; do inverted_input "d$lane"; done

    # die A drives (01), die B terminates (10)
    echo "vmode_a0 mode_a0 0 {vdd}"
    echo "vmode_a1 mode_a1 0 0"
    echo "vmode_b0 mode_b0 0 0"
    echo "vmode_b1 mode_b1 0 {vdd}"
    codes
    bits_of "$vref_code" vref_code
    bits_of "$vref_code" dqs_vref_code

    # bias currents through a real source impedance
    echo "iib_b vbench ibias_b dc $rx_bias"
    echo "rib_b vbench ibias_b 1meg"
    echo "iib_strobe_b vbench ibias_strobe_b dc $strobe_bias"
    echo "rib_strobe_b vbench ibias_strobe_b 1meg"

    # neighbours behind 34 ohm, terminated by 34 ohm to VDDQ; quiet lines beside DQS
    echo "rnb1_a nb1_src nb1_a 34"
    echo "rnb2_a nb2_src nb2_a 34"
    echo "rnb1_b nb1_b vterm 34"
    echo "rnb2_b nb2_b vterm 34"
    for quiet in qn1_a qn2_a qn1_b qn2_b; do echo "r$quiet $quiet vterm 34"; done

}

lane_instance() {
    echo "xlane d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b clk800q clk800qb"
    echo "+ mode_a0 mode_a1 mode_b0 mode_b1"
    echo "+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5"
    echo "+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6"
    echo "+ vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5"
    echo "+ dqs_vref_code0 dqs_vref_code1 dqs_vref_code2 dqs_vref_code3 dqs_vref_code4 dqs_vref_code5"
    echo "+ ibias_b ibias_strobe_b"
    echo "+ nb1_a nb2_a nb1_b nb2_b qn1_a qn2_a qn1_b qn2_b"
    echo "+ pad_a pad_b dqs_a dqs_b vref_b dqs_vref_b clk_e clk_o q_e q_o"
    echo "+ $(echo $supplies) 0 tayra_lane"
}


# die A's data transmitter into the channel and die B's termination alone
timing_instance() {
    echo "xdq_tx_a d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b mode_a0 mode_a1"
    echo "+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5"
    echo "+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 pad_a vdd_ser_a vdd_predrv_a vddq_a 0 tayra_dq_tx"
    echo "cin_a pad_a 0 30f"
    echo "xchan nb1_a pad_a nb2_a nb1_b pad_b nb2_b 0 chan_pkg"
    echo "xpredrv_b 0 mode_b0 mode_b1 clk800 clk800b vdd_predrv_b 0 pu_on_b_b pd_on_b_b tx_predrv"
    echo "xdrv_b pad_b pu_on_b_b pd_on_b_b pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5"
    echo "+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 vddq_b 0 tx_drv"
    echo "xesd_b pad_b vddq_b 0 io_esd"
    echo "cin_b pad_b 0 30f"
}

# transmitter pad timing and edge: two words of ones, then zeros from word 2
deck_start timing
{
    sources
    timing_instance
    switch=$(awk -v c="$clock_start" -v o="$data_offset" 'BEGIN { printf "%.6e", c + 10e-9 + o }')
    for lane in 0 1 2 3 4 5 6 7; do
        echo "vd$lane d${lane}_src 0 pwl(0 0 $switch 0 {$switch+50p} {vdd})"
    done
    echo "vnb1 nb1_src 0 {vdd}"
    echo "vnb2 nb2_src 0 {vdd}"
    echo ".tran 5p 24n 0 20p"
    echo ".control"
    echo "save v(pad_a)"
    echo "run"
    echo "let swing = $vdd - $near_zero"
    echo "meas tran fall_mid when v(pad_a)={$vdd - 0.5*($vdd - $near_zero)} fall=1 from=$switch"
    echo "meas tran fall_20 when v(pad_a)={$vdd - 0.2*($vdd - $near_zero)} fall=1 from=$switch"
    echo "meas tran fall_80 when v(pad_a)={$vdd - 0.8*($vdd - $near_zero)} fall=1 from=$switch"
    echo ".endc"
    echo ".end"
} >>"$run/timing/deck.sp"
simulate timing
fall_mid=$(figure "$run/timing/log.txt" fall_mid)
fall_20=$(figure "$run/timing/log.txt" fall_20)
fall_80=$(figure "$run/timing/log.txt" fall_80)
edge=$(awk -v a="$fall_20" -v b="$fall_80" 'BEGIN { printf "%.4e", (b - a) / 0.6 }')
neighbour_start=$(awk -v t="$fall_mid" -v e="$edge" -v u="$ui" 'BEGIN { printf "%.6e", t - 16 * u - e / 2 }')

# the lane, as overlapping segments run side by side: each segment sends two
# words ahead of the words it supplies, and the records are joined on the long
# time axis at a plateau of clk_e, so lanemeas sees one record of every word.
# The joint lies two bits before the segment's first own bit leaves die A,
# because the previous segment repeats its last word after its own words end.
vectors="v(pad_b) v(vref_b) v(dqs_b) v(clk_e) v(clk_o) v(q_e) v(q_o) $slicer_inputs $(for s in $supplies; do printf 'i(v_%s) ' "$s"; done)"
data_start=$(awk -v c="$clock_start" -v o="$data_offset" 'BEGIN { printf "%.6e", c + o }')
"$bin/lanestim" --words "$words" --vdd "$vdd" --out "$run" --data-start "$data_start" \
    --neighbour-start "$neighbour_start" --neighbour-edge "$edge" || fail "lanestim failed"
compared=$((words - 2))
joints=()
for ((segment = 0; segment < segments; segment++)); do
    first=$((2 + compared * segment / segments))
    last=$((2 + compared * (segment + 1) / segments))
    count=$((last - first + 2))
    name=lane_$segment
    deck_start "$name"
    "$bin/lanestim" --words "$count" --first-word $((first - 2)) --vdd "$vdd" --out "$run/$name" \
        --data-start "$data_start" --neighbour-start "$neighbour_start" --neighbour-edge "$edge" ||
        fail "lanestim failed"
    stop=$(awk -v t="$neighbour_start" -v n="$count" -v u="$ui" 'BEGIN { printf "%.4e", t + (8 * n + 4) * u + 3e-9 }')
    {
        sources
        lane_instance
        echo ".include $run/$name/stimulus.spice"
        echo ".tran 5p $stop 0 20p"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "save $vectors"
        echo "run"
        echo "wrdata lane.dat $vectors"
        echo ".endc"
        echo ".end"
    } >>"$run/$name/deck.sp"
    shift_s=$(awk -v w="$((first - 2))" 'BEGIN { printf "%.6e", w * 5e-9 }')
    joint=0
    [ "$segment" -gt 0 ] && joint=$(awk -v t="$neighbour_start" -v w="$first" -v u="$ui" 'BEGIN { printf "%.6e", t + (8 * w - 2) * u }')
    joints+=("$run/$name/lane.dat,$shift_s,$joint")
done

pids=()
for ((segment = 0; segment < segments; segment++)); do
    simulate "lane_$segment" &
    pids+=($!)
done
for pid in "${pids[@]}"; do
    wait "$pid" || fail "a lane segment failed"
done
for ((segment = 0; segment < segments; segment++)); do
    [ -s "$run/lane_$segment/lane.dat" ] || fail "lane segment $segment wrote no waveforms"
done
"$bin/lanestitch" --quiet 'v(clk_e)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    --out "$run/lane.dat" "${joints[@]}" 2>"$run/stitch.log" || fail "lanestitch failed (see $run/stitch.log)"

energy=()
for supply in vdd_predrv_a vddq_a vddq_b vdd_predrv_b vdd_rx_b vddq_vref_b; do
    energy+=(--energy "$supply:i(v_$supply):1")
done
for supply in vdd_dqs_tx_a vddq_dqs_a vddq_dqs_b vdd_dqs_tx_b vdd_strobe_b vddq_dqs_vref_b; do
    energy+=(--energy "$supply:i(v_$supply):0.125")
done
for supply in vdd_ser_a vdd_load_b; do
    energy+=(--energy "$supply:i(v_$supply):0")
done

"$bin/lanemeas" --waves "$run/lane.dat" --bits "$run/sent.txt" --ui "$ui" --vdd "$vdd" \
    --skip "$skip" --lag-max 63 --min-bits 254 \
    --pad 'v(pad_b)' --vref 'v(vref_b)' --q-even 'v(q_e)' --q-odd 'v(q_o)' \
    --clk-even 'v(clk_e)' --clk-odd 'v(clk_o)' --slicer-p "$slicer_p" --slicer-n "$slicer_n" \
    "${energy[@]}" >"$run/figures.txt" 2>"$run/lanemeas.log" || fail "lanemeas failed (see $run/lanemeas.log)"

cpu=$(cat "$run"/lane_*/cpu.txt | awk '{ total += $1 + $2 } END { printf "%.1f", total }')
cat "$run/figures.txt"
echo "pu_code = $pu_code"
echo "pd_code = $pd_code"
echo "vref_code = $vref_code"
echo "far_zero_v = $far_zero"
echo "far_mid_pct = $(awk -v m="$mid" -v v="$vdd" 'BEGIN { printf "%.2f", 100 * m / v }')"
echo "tx_edge_ps = $(awk -v e="$edge" 'BEGIN { printf "%.1f", e * 1e12 }')"
echo "lane_segments = $segments"
echo "lane_cpu_s = $cpu"
echo "cpu_s_per_bit = $(awk -v c="$cpu" -v n="$compared" 'BEGIN { printf "%.2f", c / (8 * n) }')"
