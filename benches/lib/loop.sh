# ==============================================================================
# loop.sh    Deck filling, timing and power-up of closed-loop runs
# ==============================================================================
# Sourced by command benches after bench_setup, with root, folder, corner,
# half and bench (the name for messages) set, and band, icp and rz set
# before the first deck is filled. A bench that sets sampling=0 before
# sourcing this file runs with the monitor idle.

TIMEFORMAT=%U:%S
loop_decks=$root/benches/loop

# seconds CPU-TIME: user plus system time from bash's time
seconds() {
    awk -v t="$1" 'BEGIN {split(t, part, ":"); printf "%.1f", part[1] + part[2]}'
}

sampling=${sampling:-1}
case $sampling in
    0|1) ;;
    *) echo "$bench: bad sampling '$sampling'" >&2; exit 2 ;;
esac

# controls: band, icp and rz from the logic through 1 kOhm, no swallow,
# sample_en from sampling, tap 0, bias on
controls() {
    local bit value pair name
    for bit in 6 5 4 3 2 1 0; do
        value=$(( (band >> bit) & 1 ))
        echo "vband$bit band${bit}_source 0 {$value * vdd}"
        echo "rband$bit band${bit}_source band$bit 1k"
    done
    for pair in icp3:$(( icp >> 3 & 1 )) icp2:$(( icp >> 2 & 1 )) icp1:$(( icp >> 1 & 1 )) icp0:$(( icp & 1 )) \
        rz2:$(( rz >> 2 & 1 )) rz1:$(( rz >> 1 & 1 )) rz0:$(( rz & 1 )) swallow:0 sample_en:$sampling tap1:0 tap0:0 pd:0; do
        name=${pair%%:*}
        value=${pair##*:}
        echo "v$name ${name}_source 0 {$value * vdd}"
        echo "r$name ${name}_source $name 1k"
    done
}

# deck TEMPLATE OUT NAME=VALUE...: fill the placeholders, and the multi-line
# blocks @CONTROLS@ and @CONTROL@ (from CONTROL=file[:file...], joined). A
# pair given here wins over the defaults after it.
deck() {
    local template=$1 out=$2 pair script="" control=/dev/null
    shift 2
    for pair in "$@" CORNER="$corner" HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" ROOT="$root" \
        HALF="$half" VDD="$SIGNOFF_VDD" PLL="$root/circuits/pll.sp" RESET="pwl(0 0 1u 0)" SAVE="" SOLVER=klu; do
        if [ "${pair%%=*}" = CONTROL ]; then
            control=${pair#*=}
            control=${control//:/ }
        else
            script+="s|@${pair%%=*}@|${pair#*=}|g;"
        fi
    done
    # shellcheck disable=SC2086
    control=$(cat $control | sed -e "$script")
    sed -e "$script" "$template" \
        | awk -v controls="$(controls)" -v control="$control" \
            '{ if ($0 == "@CONTROLS@") print controls; else if ($0 == "@CONTROL@") print control; else print }' > "$out"
}

# timed NAME: one ngspice run of NAME.sp, its CPU time added to cpu_total
cpu_total=0
timed() {
    local cpu status=0
    cpu=$( { time run_ngspice "$folder/$1.sp" "$folder/$1.log" 2> "$folder/$1.err" ; } 2>&1 ) || status=1
    cpu=$(seconds "${cpu##*$'\n'}")
    cpu_total=$(awk -v a="$cpu_total" -v b="$cpu" 'BEGIN {printf "%.1f", a + b}')
    echo "$1 $cpu" >> "$folder/cpu.txt"
    return $status
}

# power_up NAME=VALUE...: the supplies ramp from zero with hold high, and
# every node is written to start.ic once they are up. A power-up that stops
# in the solver is run again with a slower ramp. Sets ramp.
power_up() {
    local snap
    for ramp in 1n 1.7n 2.3n; do
        snap=$(awk -v r="$ramp" 'BEGIN {printf "%.4gn", r + 1}')
        deck "$loop_decks/deck.sp.in" "$folder/start.sp" "$@" RAMP_FROM=0 RAMP="$ramp" STOP="$snap" UIC=" uic" \
            OPTIONS="" HOLD=1 SNAP="${snap%n}e-9" SNAPSHOT=start.ic CONTROL="$loop_decks/start.ctl" \
            INITIAL=".ic v(xpll.vmid)={vdd / 2} v(xpll.xbias.xamp_cap.1)={vdd / 2} v(xpll.vctrl)={vdd / 2} v(xpll.xfilter.c1top)={vdd / 2} v(xpll.xfilter.xc1.1)={vdd / 2} v(xpll.xfilter.xc2.1)={vdd / 2}"
        if timed start; then
            # keep the device lines of the listing alone; the models make it 16 MB
            grep -E '^ *[0-9]+ : q\.' "$folder/deck.listing" > "$folder/devices.txt" && rm -f "$folder/deck.listing"
            return 0
        fi
        cat "$folder/start.err" >&2
        grep -q "power-up stopped" "$folder/start.log" || return 1
        echo "$bench: power-up with a $ramp supply ramp stopped in the solver" >&2
    done
    return 1
}

# initial VCTRL NAME [converter=1]: operating point of the slow blocks with
# vctrl at VCTRL, and from it NAME.inc, the initial voltages of a run
# (initial.awk)
initial() {
    deck "$loop_decks/preset.sp.in" "$folder/preset_$2.sp" PRESETS="preset_$2.ic" VCTRL="$1"
    timed "preset_$2" || { cat "$folder/preset_$2.err" >&2; return 1; }
    awk -v vdd="$SIGNOFF_VDD" -v bench="$bench" -v "${3:-converter=0}" -f "$loop_decks/initial.awk" \
        "$folder/preset_$2.ic" "$folder/start.ic" > "$folder/$2.inc"
}
