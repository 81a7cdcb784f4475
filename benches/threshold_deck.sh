# Sourced by the threshold and model bench scripts after benches/ngspice.sh.

# The input pairs' devices are found in the netlist by their nets, because the extracted front end
# is flat and numbers its devices, and the schematic nests them in rx_preamp and rx_level. A stage
# is one role a line: name, balance time, subcircuit and instance in the schematic, gate and the two
# other nets there, then the same three nets in the extracted front end. Units drawn with source
# and drain swapped report a negative vds, so its magnitude is taken.
threshold_deck() {
    spice_deck "$1" benches/threshold.sp
    threshold_fill "$1/deck.sp" "$SIGNOFF_NETLIST"
}

# threshold_fill DECK NETLIST: the deck's markers filled in place from the netlist's devices
threshold_fill() {
    local deck=$1 netlist=$2
    local roles role name balance subcircuit instance gate first second flat_gate flat_first flat_second
    local devfind flat mid_p mid_n saves margins sizes count found path total device model width length
    local probe unit size
    roles=(
        "first_p first_balance rx_preamp xpreamp inp mid_n tail1 pad xpreamp_mid_n xpreamp_tail1"
        "first_n first_balance rx_preamp xpreamp inn mid_p tail1 vref xpreamp_mid_p xpreamp_tail1"
        "second_p second_balance rx_preamp xpreamp mid_p outn tail2 xpreamp_mid_p preamp_n xpreamp_tail2"
        "second_n second_balance rx_preamp xpreamp mid_n outp tail2 xpreamp_mid_n preamp_p xpreamp_tail2"
        "level_a1 level_a_balance rx_level xlevel inn mira taila preamp_n xlevel_mira xlevel_taila"
        "level_a2 level_a_balance rx_level xlevel inp cmpa taila preamp_p xlevel_cmpa xlevel_taila"
        "level_b1 level_b_balance rx_level xlevel inp mirb tailb preamp_p xlevel_mirb xlevel_tailb"
        "level_b2 level_b_balance rx_level xlevel inn cmpb tailb preamp_n xlevel_cmpb xlevel_tailb"
    )
    devfind=$spice_root/build/bin/devfind
    [ -x "$devfind" ] || spice_fail "no $devfind; build the tools first"
    if "$devfind" "$netlist" rx_frontend pad xpreamp_mid_n xpreamp_tail1 >/dev/null 2>&1; then
        flat=1
        mid_p=xpreamp_mid_p
        mid_n=xpreamp_mid_n
    else
        flat=0
        mid_p=xpreamp.mid_p
        mid_n=xpreamp.mid_n
    fi

    saves=""
    margins=""
    sizes=""
    count=0
    for role in "${roles[@]}"; do
        read -r name balance subcircuit instance gate first second flat_gate flat_first flat_second <<<"$role"
        if [ "$flat" = 1 ]; then
            found=$("$devfind" "$netlist" rx_frontend "$flat_gate" "$flat_first" "$flat_second") ||
                spice_fail "no $name device in the extracted rx_frontend"
            path=xfrontend
        else
            found=$("$devfind" "$netlist" "$subcircuit" "$gate" "$first" "$second") ||
                spice_fail "no $name device in $subcircuit"
            path=xfrontend.$instance
        fi
        total=0
        while read -r device model width length; do
            probe="@m.$path.$device.m$model"
            saves+="save $probe[vds] $probe[vdsat]"$'\n'
            margins+="  let excess = abs($probe[vds]) - $probe[vdsat]"$'\n'
            margins+="  meas tran margin find excess at=$balance"$'\n'
            margins+="  let margins[$count] = margin"$'\n'
            count=$((count + 1))
            total=$(awk -v a="$total" -v b="$width" 'BEGIN { print a + b }')
            unit=$width
            size=$length
        done <<<"$found"
        case $name in
            first_p) sizes+="first $total $unit $size"$'\n' ;;
            second_p) sizes+="second $total $unit $size"$'\n' ;;
            level_a1) sizes+="level $total $unit $size"$'\n' ;;
        esac
    done
    margins="  let margins = vector($count)"$'\n'"$margins"

    printf '%s' "$saves" >"$deck.saves"
    printf '%s' "$margins" >"$deck.margins"
    awk -v sizes="$sizes" -v mid_p="$mid_p" -v mid_n="$mid_n" -v saves="$deck.saves" -v margins="$deck.margins" '
        BEGIN {
            split(sizes, lines, "\n")
            for (i in lines) {
                if (split(lines[i], word, " ") == 4)
                    size[word[1]] = "let width = " word[2] "\nlet unit = " word[3] "\nlet length = " word[4]
            }
        }
        $0 == "@saves@" { while ((getline line < saves) > 0) print line; next }
        $0 == "@margins@" { while ((getline line < margins) > 0) print line; next }
        /^@size_[a-z]+@$/ { stage = substr($0, 7, length($0) - 7); print size[stage]; next }
        { gsub(/@mid_p@/, mid_p); gsub(/@mid_n@/, mid_n); print }
    ' "$deck" >"$deck.filled" && mv "$deck.filled" "$deck"
    ! grep -Eq '@[a-z_]+@' "$deck" || spice_fail "a marker of benches/threshold.sp is left in $deck"
}
