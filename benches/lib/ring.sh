# ==============================================================================
# ring.sh    Loop band and ring gain from short ring runs
# ==============================================================================
# Sourced by command benches after bench_setup, with root, folder, corner,
# half (vmid) and target (GHz) set. ring_search sets band, unless it is set
# already; ring_gain then sets gain and vctrl_preset for that band.

# ------------------------------------------------------------------------------
# Band nearest 3.2 GHz at vmid
# ------------------------------------------------------------------------------
# Each ring run is the VCO bench at one band with vctrl at vmid: the ring with
# its loads from its operating point, frequency over ten cycles. The search
# starts at the band where the corner last found 3.2 GHz. The tail current,
# and nearly the frequency, goes as 1 + band / 48, which gives the next band
# to try. A ring run that fails is passed over for the nearest band not run
# yet. The search ends at the band nearest 3.2 GHz among those run once the
# band next to it on the far side of 3.2 GHz has run too (or the next band out,
# where that one fails, or the end of the range). The frequency rises with
# the band, so no band outside that pair can be nearer.
declare -A ring_f=() ring_guided=() ring_failed=()
declare -A ring_first=([tt]=13 [slow]=30 [fast]=3)
ring_cpu=0
ring_near=""

# ring_point BAND VCTRL [VCTRL]: one ring run at one or two vctrl points,
# their frequencies in point_ghz and second_ghz and the first one's DC tail
# current in point_a. After the first, each run takes its time step from the
# last one (the VCO bench's --near), and point_guided says so.
ring_point() {
    local out cpu status=0 near=() vctrls=$2 first second
    [ -z "${3:-}" ] || vctrls=$2,$3
    point_guided=""
    if [ -n "$ring_near" ]; then
        near=(--near "$ring_near")
        point_guided=1
    fi
    out=$(BENCH_RUNS=$folder/ring "$root/benches/vco/run" "$corner" --bands "$1" --vctrl "$vctrls" "${near[@]}") || status=1
    cpu=$(awk '$1 == "cpu_s" && $2 == "=" {print $3}' <<< "$out")
    [ -z "$cpu" ] || ring_cpu=$(awk -v a="$ring_cpu" -v b="$cpu" 'BEGIN {printf "%.1f", a + b}')
    first=$(awk -v b="$1" -v v="$2" 'BEGIN {s = sprintf("%.2f", v); sub(/\./, "p", s); print "b" b "_v" s}')
    second=$(awk -v b="$1" -v v="${3:-0}" 'BEGIN {s = sprintf("%.2f", v); sub(/\./, "p", s); print "b" b "_v" s}')
    point_ghz=$(awk -v name="f_ghz_$first" '$1 == name && $2 == "=" {print $3}' <<< "$out")
    point_a=$(awk -v name="itail_dc_$first" '$1 == name && $2 == "=" {print $3}' <<< "$out")
    second_ghz=""
    [ -z "${3:-}" ] || second_ghz=$(awk -v name="f_ghz_$second" '$1 == name && $2 == "=" {print $3}' <<< "$out")
    [ "$status" = 0 ] && [ -n "$point_ghz" ] && [ -n "$point_a" ] || return 1
    [ -z "${3:-}" ] || [ -n "$second_ghz" ] || return 1
    ring_near=$point_ghz,$point_a
}

ring_run() {
    if ! ring_point "$1" "$half"; then
        echo "ring: the ring run at band $1 failed; trying another band" >&2
        ring_failed[$1]=1
        return 1
    fi
    ring_f[$1]=$point_ghz
    ring_guided[$1]=$point_guided
    echo "ring: band $1 runs at $point_ghz GHz" >&2
}

# untried B: the band nearest B with no ring run yet, the higher one first
untried() {
    local distance candidate
    for distance in $(seq 0 127); do
        for candidate in $(( $1 + distance )) $(( $1 - distance )); do
            if [ "$candidate" -ge 0 ] && [ "$candidate" -le 127 ] \
                && [ -z "${ring_f[$candidate]:-}" ] && [ -z "${ring_failed[$candidate]:-}" ]; then
                echo "$candidate"
                return 0
            fi
        done
    done
    return 1
}

# nearest: the band run nearest the target
nearest() {
    local tried
    for tried in "${!ring_f[@]}"; do echo "$tried ${ring_f[$tried]}"; done \
        | awk -v t="$target" '{d = $2 - t; if (d < 0) d = -d; if (best == "" || d < nearest) {best = $1; nearest = d}} END {print best}'
}

ring_search() {
    local try next attempt step neighbour reach
    if [ -z "$band" ]; then
        try=${ring_first[$corner]:-12}
        for attempt in $(seq 1 8); do
            if [ -z "${ring_f[$try]:-}" ]; then
                if ! ring_run "$try"; then
                    try=$(untried "$try") || break
                    continue
                fi
            fi
            next=$(awk -v b="$try" -v f="${ring_f[$try]}" -v t="$target" \
                'BEGIN {n = int(48 * (1 + b / 48) * t / f - 48 + 0.5); if (n < 0) n = 0; if (n > 127) n = 127; print n}')
            [ "$next" != "$try" ] || break
            [ -z "${ring_failed[$next]:-}" ] || break
            try=$next
        done
        [ ${#ring_f[@]} -gt 0 ] || { echo "ring: every ring run failed" >&2; return 1; }

        # the neighbour on the far side of the target, or the next band out
        # where its run fails, until the nearest band has one
        for attempt in $(seq 1 8); do
            try=$(nearest)
            step=$(awk -v f="${ring_f[$try]}" -v t="$target" 'BEGIN {print (f < t) ? 1 : -1}')
            neighbour=$(( try + step ))
            for reach in 1 2 3; do
                [ "$neighbour" -ge 0 ] && [ "$neighbour" -le 127 ] || break
                [ -z "${ring_f[$neighbour]:-}" ] || break
                if [ -z "${ring_failed[$neighbour]:-}" ]; then
                    ring_run "$neighbour" && break
                fi
                neighbour=$(( neighbour + step ))
            done
            [ "$(nearest)" != "$try" ] || break
        done
        band=$(nearest)
    fi
}

# ------------------------------------------------------------------------------
# Gain and vctrl preset
# ------------------------------------------------------------------------------
# vctrl and C1 start where the ring runs at 3.2 GHz, so the loop starts with a
# phase error alone. A frequency error at the start would take the zero's
# time constant (R C1, 320 ns) to work off. The gain comes from one more ring
# run 30 mV off vmid on the side of the target.
#
# Both points of the gain must run at nearly the same time steps a cycle.
# Trap reads a ring low by about (pi / N)^2 / 3 at N steps a cycle, 0.12 % at
# 52 and 0.04 % at 95, and at fast a 0.04 % difference between the two points
# moved the gain by 2.6 %. A band whose run had no time step guide (the
# first run) is run again at vmid beside the second point.
ring_gain() {
    local side f_side
    [ -n "${ring_f[$band]:-}" ] || ring_run "$band" || { echo "ring: the ring run at band $band failed" >&2; return 1; }
    side=$(awk -v f="${ring_f[$band]}" -v t="$target" -v m="$half" 'BEGIN {printf "%.3f", (f < t) ? m + 0.03 : m - 0.03}')
    if [ -n "${ring_guided[$band]:-}" ]; then
        ring_point "$band" "$side" || { echo "ring: the ring run at band $band and $side V failed" >&2; return 1; }
        f_side=$point_ghz
    else
        ring_point "$band" "$half" "$side" || { echo "ring: the ring run at band $band, $half and $side V failed" >&2; return 1; }
        ring_f[$band]=$point_ghz
        f_side=$second_ghz
    fi
    gain=$(awk -v f0="${ring_f[$band]}" -v f1="$f_side" -v m="$half" -v s="$side" 'BEGIN {printf "%.5f", (f1 - f0) / (s - m)}')
    awk -v k="$gain" 'BEGIN {exit !(k > 0.1)}' || { echo "ring: the ring's gain at band $band is $gain GHz/V" >&2; return 1; }
    vctrl_preset=$(awk -v f0="${ring_f[$band]}" -v k="$gain" -v t="$target" -v m="$half" 'BEGIN {printf "%.5f", m + (t - f0) / k}')
}
