# ==============================================================================
# figures.awk    Pump mismatch, lock offset and reference spur
# ==============================================================================
# Reads the ngspice logs (lines "static ICP LEVEL UP DOWN" in uA and "charge
# ICP ALIGNED LATE" in C) and the vctrl waveforms ripple_icpN.dat (time,
# voltage). Needs -v gain (GHz/V), fref (Hz), late_ps, and the windows from,
# to, late_from and late_to (s), each a whole number of reference cycles.

function fail(message) {
    print "pump: " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    if (gain + 0 <= 0) fail("no ring gain")
    if (fref + 0 <= 0 || late_ps + 0 <= 0 || to + 0 <= from + 0 || late_to + 0 <= late_from + 0)
        fail("no reference frequency, delay or window")
    pi = atan2(0, -1)
    split("4 15", codes, " ")
    split("300 600 900", levels, " ")
    split("250 950", ends, " ")
}

# ------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------
$1 == "static" {
    if (NF != 5 || $4 + 0 <= 0 || $5 + 0 <= 0) fail("garbled static line '" $0 "'")
    up[$2, $3] = $4
    down[$2, $3] = $5
    next
}

$1 == "charge" {
    if (NF != 4 || $3 !~ /^[-+0-9.eE]+$/ || $4 !~ /^[-+0-9.eE]+$/) fail("garbled charge line '" $0 "'")
    aligned[$2] = $3
    late[$2] = $4
    next
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
FILENAME ~ /ripple_icp[0-9]+\.dat$/ {
    code = FILENAME
    sub(/.*ripple_icp/, "", code)
    sub(/\.dat$/, "", code)
    if (NF != 2 || $1 !~ /^[-+0-9.eE]+$/ || $2 !~ /^[-+0-9.eE]+$/) fail("garbled line in " FILENAME ": '" $0 "'")
    n = ++points[code]
    t[code, n] = $1
    v[code, n] = $2
}

# fourier CODE A B: 100 MHz part of vctrl from A to B, straight-line drift
# removed, as in_phase and quadrature
function fourier(code, a, b,    count, k, first, last, slope, flat, dt, angle, c, s, previous_c, previous_s, started) {
    in_phase = quadrature = 0
    count = 0
    for (k = 1; k <= points[code]; k++)
        if (t[code, k] >= a && t[code, k] <= b) {
            if (!count) first = k
            last = k
            count++
        }
    if (count < 2) fail("no vctrl waveform at icp " code " from " a " s")
    if (t[code, first] - a > 1e-3 / fref || b - t[code, last] > 1e-3 / fref)
        fail("the waveform at icp " code " does not span " a " to " b " s")
    slope = (v[code, last] - v[code, first]) / (t[code, last] - t[code, first])
    for (k = first; k <= last; k++) {
        flat = v[code, k] - v[code, first] - slope * (t[code, k] - t[code, first])
        angle = 2 * pi * fref * t[code, k]
        c = flat * cos(angle)
        s = flat * sin(angle)
        if (k > first) {
            dt = t[code, k] - t[code, k - 1]
            in_phase += (c + previous_c) / 2 * dt
            quadrature += (s + previous_s) / 2 * dt
        }
        previous_c = c
        previous_s = s
    }
    in_phase *= 2 / (t[code, last] - t[code, first])
    quadrature *= 2 / (t[code, last] - t[code, first])
}

END {
    if (failed) exit 1

    # mismatch, largest magnitude over both codes and the window
    worst = -1
    for (c = 1; c <= 2; c++)
        for (l = 1; l <= 3; l++) {
            key = codes[c] SUBSEP levels[l]
            if (!(key in up)) fail("no static current at icp " codes[c] ", " levels[l] " mV")
            mismatch = 200 * (up[key] - down[key]) / (up[key] + down[key])
            size = mismatch < 0 ? -mismatch : mismatch
            if (size > worst) worst = size
            lines = lines sprintf("up_ua_icp%s_v%s = %.2f\n", codes[c], levels[l], up[key])
            lines = lines sprintf("down_ua_icp%s_v%s = %.2f\n", codes[c], levels[l], down[key])
            lines = lines sprintf("mismatch_pct_icp%s_v%s = %.3f\n", codes[c], levels[l], mismatch)
        }
    lines = lines sprintf("mismatch_pct = %.3f\n", worst)

    # just past the window's ends, printed for the margin and judged by no row
    for (c = 1; c <= 2; c++)
        for (l = 1; l <= 2; l++) {
            key = codes[c] SUBSEP ends[l]
            if (!(key in up)) fail("no static current at icp " codes[c] ", " ends[l] " mV")
            lines = lines sprintf("mismatch_pct_icp%s_v%s = %.3f\n", codes[c], ends[l], 200 * (up[key] - down[key]) / (up[key] + down[key]))
        }

    # In lock the net charge per cycle is zero. The lock offset is where the
    # charge crosses zero between the aligned and late runs, and the ripple
    # there is interpolated between the two runs' 100 MHz parts.
    spur = ""
    for (c = 1; c <= 2; c++) {
        code = codes[c]
        if (!(code in aligned)) fail("no charge at icp " code)
        if (late[code] - aligned[code] <= 0) fail("the charge at icp " code " does not rise with a late fb")
        offset = -late_ps * aligned[code] / (late[code] - aligned[code])
        fourier(code, from, to)
        aligned_c = in_phase
        aligned_s = quadrature
        fourier(code, late_from, late_to)
        lock_c = aligned_c + offset / late_ps * (in_phase - aligned_c)
        lock_s = aligned_s + offset / late_ps * (quadrature - aligned_s)
        amplitude = sqrt(lock_c ^ 2 + lock_s ^ 2)
        if (amplitude <= 0) fail("no ripple at icp " code)

        # narrowband FM: each sideband is gain x amplitude / (2 fref)
        level = 20 * log(gain * 1e9 * amplitude / (2 * fref)) / log(10)
        if (spur == "" || level > spur) spur = level
        lines = lines sprintf("lock_offset_ps_icp%s = %.2f\n", code, offset)
        lines = lines sprintf("pump_ua_icp%s = %.1f\n", code, (late[code] - aligned[code]) / 4 / (late_ps * 1e-12) * 1e6)
        lines = lines sprintf("ripple_uv_icp%s = %.1f\n", code, amplitude * 1e6)
        lines = lines sprintf("spur_dbc_icp%s = %.2f\n", code, level)
    }
    lines = lines sprintf("spur_dbc = %.2f\n", spur)
    printf "%s", lines
}
