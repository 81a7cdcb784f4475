#!/usr/bin/env bash
# Usage: bash benches/model.sh [RUN_FOLDER], from the project's root with the SIGNOFF_* variables
# set. RUN_FOLDER defaults to $SIGNOFF_DIR. Only "name = value" lines go to stdout.
set -euo pipefail

spice_bench=model
spice_root=$PWD
source "$spice_root/benches/ngspice.sh"
source "$spice_root/benches/threshold_deck.sh"
source "$spice_root/benches/steps.sh"

run=${1:-${SIGNOFF_DIR:?}}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
bin=$spice_root/build/bin
work=$run/model
corner=$work/corner

for tool in legtable vrefsteps zqtable tayra_model; do
    [ -x "$bin/$tool" ] || spice_fail "$bin/$tool is not built (make tools model)"
done

# nothing from an earlier run may reach the corner folder or the codes
rm -rf "$work" "$run/codes.txt" "$run/codes.spice"
mkdir -p "$corner"
spice_errors=$work/errors.txt

taps() {
    spice_deck "$work/taps" benches/vref.sp
    spice_run "$work/taps"
    post "$work/taps" "$bin/vrefsteps" "$work/taps/vref.dat"
    spice_table "$work/taps/vref.dat" 64
}

duty() {
    mkdir -p "$work/duty"
    SIGNOFF_DIR=$work/duty bash benches/duty.sh >"$work/duty/figures.txt" 2>"$work/duty/stderr.txt" ||
        spice_fail "the duty bench failed: $(tail -n 1 "$work/duty/stderr.txt")"
    spice_table "$work/duty/duty.dat" 8
}

# The pulses are taken at the codes that zq_cal picks, because the model scales them from those
# codes. The deck's own include of benches/pulse_codes.inc is replaced by one with them.
pulse() {
    local folder=$work/pulse
    local pu_code pd_code
    pu_code=$(spice_code "$work/zq/log.txt" zq_pu_code)
    pd_code=$(spice_code "$work/zq/log.txt" zq_pd_code)
    spice_deck "$folder" benches/pulse.sp
    [ "$(grep -c '^\.include benches/pulse_codes\.inc *$' "$folder/deck.sp")" = 1 ] ||
        spice_fail "benches/pulse.sp no longer takes its codes from benches/pulse_codes.inc"
    sed -i 's|^\.include benches/pulse_codes\.inc *$|.include pulse_codes.spice|' "$folder/deck.sp"
    printf ".param pu_code = %d\n.param pd_code = %d\n" "$pu_code" "$pd_code" >"$folder/pulse_codes.spice"
    spice_run "$folder"
    [ "$(spice_code "$folder/log.txt" pu_code)" = "$pu_code" ] && [ "$(spice_code "$folder/log.txt" pd_code)" = "$pd_code" ] ||
        spice_fail "the pulse deck ran at other codes than zq_cal's $pu_code and $pd_code"
    local one zero
    one=$(spice_figure "$folder/log.txt" far_one_v)
    zero=$(spice_figure "$folder/log.txt" far_zero_v)
    awk -v one="$one" -v zero="$zero" 'BEGIN { exit !(zero < one) }' ||
        spice_fail "the pulse deck's steady zero (far_zero_v = $zero V) is not below its one ($one V) at $SIGNOFF_CORNER"
    spice_table "$folder/pulse.dat" 3001
}

path() {
    spice_deck "$work/path" benches/path.sp
    spice_run "$work/path"
}

noise() {
    spice_deck "$work/noise" benches/noise.sp
    spice_run "$work/noise"
}

# the slicer deck searches downwards in overdrive, so the smallest overdrives may find no edge
slicer() {
    spice_deck "$work/slicer" benches/slicer.sp
    spice_run "$work/slicer" output_edge
    spice_table "$work/slicer/slicer.dat" 2
}

threshold() {
    threshold_deck "$work/threshold"
    spice_run "$work/threshold"
}

# Block characterisation, two chains side by side. A chain that fails leaves a mark, and the
# other stops before its next step, because its tables would not be used.
chain() {
    trap '[ $? = 0 ] || : >"$work/failed"' EXIT
    local step
    for step in "$@"; do
        [ ! -e "$work/failed" ] || exit 1
        spice_progress "$step at $SIGNOFF_CORNER"
        "$step"
    done
}
(chain legs zq pulse) &
first=$!
(chain taps duty path noise slicer threshold) &
second=$!
failed=0
wait "$first" || failed=1
wait "$second" || failed=1
[ "$failed" = 0 ] || spice_fail "characterisation at $SIGNOFF_CORNER failed, so no model figure is printed ($(head -n 1 "$spice_errors" 2>/dev/null))"

# corner folder
cp "$work/legs/leg_table.dat" "$work/taps/vref.dat" "$work/zq/zq.dat" "$work/duty/duty.dat" \
    "$work/pulse/pulse.dat" "$work/slicer/slicer.dat" "$corner/"
{
    for name in zq_offset_mv zq_pu_code zq_pd_code; do
        show "$work/zq/log.txt" "$name"
    done
    for name in trip_offset_ui dqs_balance_code; do
        show "$work/duty/figures.txt" "$name"
    done
    for name in far_one_v far_zero_v; do
        show "$work/pulse/log.txt" "$name"
    done
    for name in data_delay_ps clock_delay_ps aperture_ps; do
        show "$work/path/log.txt" "$name"
    done
    show "$work/noise/log.txt" preamp_noise_mv
    for name in threshold_mv centre_mv dead_band_mv preamp_first_gain preamp_gain sigma_first_mv sigma_second_mv sigma_level_mv; do
        show "$work/threshold/log.txt" "$name"
    done
} >"$corner/figures.txt"

# training on the model
spice_progress "training on the link model"
mkdir -p "$work/run"
status=0
/usr/bin/time -f "%U %S" -o "$work/run/cpu.txt" "$bin/tayra_model" "$corner" --run "$work/run" \
    >"$work/run/figures.txt" 2>"$work/run/stderr.txt" || status=$?
if [ "$status" != 0 ]; then
    grep -q '^pu_code_a = ' "$work/run/figures.txt" ||
        spice_fail "tayra_model failed: $(grep -v '^usage\|^  ' "$work/run/stderr.txt" | tail -n 1)"
    echo "model: $(grep '^tayra_model:' "$work/run/stderr.txt" | tail -n 1)" >&2
fi

# codes that the logic found, for the lane
for die in a b; do
    for name in pu_code pd_code vref_code dqs_vref_code; do
        value=$(spice_code "$work/run/figures.txt" "${name}_$die")
        echo "${name}_$die = $value"
    done
done >"$run/codes.txt"
sed 's/^\([a-z_]*\) = \([0-9]*\)$/.param \1 = \2/' "$run/codes.txt" >"$run/codes.spice"

# figures
cat "$work/run/figures.txt"
cat "$corner/figures.txt"
for name in pu_step_pct pd_step_pct pu_span pd_span; do
    show "$work/legs/post.txt" "$name"
done
for name in zq_pu_spare_low zq_pu_spare_high zq_pd_spare_low zq_pd_spare_high; do
    show "$work/zq/post.txt" "$name"
done
cpu=$(spice_cpu "$work")
echo "model_bench_cpu_s = $cpu"
