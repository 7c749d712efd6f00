# ==============================================================================
# settling.awk    Replica settling and overshoot after a vctrl step
# ==============================================================================
# Reads step_icpN.dat (time, replica voltage). Needs -v step_at (s, end of
# the vctrl edge), band (V), tail (s, the final stretch averaged) and stop
# (s, the end of the run).

function fail(message) {
    print "pump: " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    if (step_at + 0 <= 0 || band + 0 <= 0 || tail + 0 <= 0 || stop + 0 <= step_at + 2 * tail)
        fail("no step time, band, tail or stop")
}

FILENAME ~ /step_icp[0-9]+\.dat$/ {
    code = FILENAME
    sub(/.*step_icp/, "", code)
    sub(/\.dat$/, "", code)
    if (NF != 2 || $1 !~ /^[-+0-9.eE]+$/ || $2 !~ /^[-+0-9.eE]+$/) fail("garbled line in " FILENAME ": '" $0 "'")
    if (!(code in points)) order[++codes] = code
    n = ++points[code]
    t[code, n] = $1
    v[code, n] = $2
}

END {
    if (failed) exit 1
    if (!codes) fail("no replica waveform")
    for (c = 1; c <= codes; c++) {
        code = order[c]
        last = points[code]
        if (t[code, 1] > 0 || t[code, last] < stop - 1e-12) fail("the replica waveform at icp " code " is short")

        # level before the step and final level
        before = ""
        sum = count = 0
        for (k = 1; k <= last; k++) {
            if (t[code, k] <= step_at - 1e-9) before = v[code, k]
            if (t[code, k] >= t[code, last] - tail) {
                sum += v[code, k]
                count++
            }
        }
        final = sum / count
        step = final - before
        size = step < 0 ? -step : step
        if (before == "" || size < 10 * band) fail("no replica step at icp " code)
        sign = step < 0 ? -1 : 1

        # overshoot past the final level, and the last sample outside the band
        overshoot = 0
        outside = step_at
        for (k = 1; k <= last; k++) {
            if (t[code, k] < step_at) continue
            error = v[code, k] - final
            if (error * sign > overshoot) overshoot = error * sign
            if (error > band || -error > band) {
                if (t[code, k] >= t[code, last] - tail) fail("the replica at icp " code " does not settle within " band " V")
                outside = t[code, k]
            }
        }
        lines = lines sprintf("replica_step_mv_icp%s = %.1f\n", code, step * 1e3)
        lines = lines sprintf("replica_overshoot_pct_icp%s = %.1f\n", code, 100 * overshoot / size)
        lines = lines sprintf("replica_settle_ns_icp%s = %.1f\n", code, (outside - step_at) * 1e9)
    }
    printf "%s", lines
}
