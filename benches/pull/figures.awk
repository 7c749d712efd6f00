# ==============================================================================
# figures.awk    Ring frequency, drift and pull from p0 - n0
# ==============================================================================
# awk -v from=S -v to=S -v period=S -f figures.awk WAVE [WAVE]
# Each WAVE holds time and p0 - n0, one pair a line. The ring's phase, in
# cycles counted at its rising zero crossings, is read once a reference
# period from from to to, at the same point of each period, so that the
# sampler's disturbance, which repeats every period, drops out. The mean
# frequency comes from the first and last reading, the drift in ppm/us from
# a parabola through all of them. With two WAVEs the second is compared with
# the first, and pull_pct is their difference.

function fail(message) {
    print "figures: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(x) {
    return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

BEGIN {
    if (!number(from) || !number(to) || !number(period) || period <= 0 || to + 0 <= from + 0)
        fail("from, to and period must be numbers with from < to and period > 0")
    from += 0
    to += 0
    period += 0
    readings = int((to - from) / period * (1 + 1e-9)) + 1
    if (readings < 4) fail("the window holds " readings " readings, at least 4 are needed")
}

FNR == 1 {
    file++
    name[file] = FILENAME
    have = 0
    count[file] = 0
    reach[file] = 0
}

NF == 0 || $1 ~ /^[a-zA-Z#*]/ { next }

{
    if (NF != 2 || !number($1) || !number($2)) fail("unparsed line " FNR " of " FILENAME ": " $0)
    t = $1 + 0
    v = $2 + 0
    if (have && t <= last_t) fail("time does not rise at line " FNR " of " FILENAME)
    if (have && last_v < 0 && v >= 0)
        crossing[file, ++count[file]] = last_t + (0 - last_v) * (t - last_t) / (v - last_v)
    have = 1
    last_t = t
    last_v = v
    reach[file] = t
}

# fit FILE: frequency and drift from the phase readings of FILE
function fit(f,    j, k, n, at, x, y, mx, s2, s3, s4, sy, sxy, sx2y, det, b, c) {
    n = count[f]
    if (reach[f] < to) fail(name[f] " ends at " reach[f] " s, before " to " s")
    k = 1
    for (j = 0; j < readings; j++) {
        at = from + j * period
        while (k < n && crossing[f, k + 1] <= at) k++
        if (k >= n || crossing[f, k] > at) fail("no crossings around " at " s in " name[f])
        phase[j] = k + (at - crossing[f, k]) / (crossing[f, k + 1] - crossing[f, k])
    }

    # parabola phase = a + b x + c x^2 about the middle reading
    mx = (readings - 1) / 2
    s2 = s3 = s4 = sy = sxy = sx2y = 0
    for (j = 0; j < readings; j++) {
        x = j - mx
        y = phase[j] - phase[0]
        s2 += x * x
        s3 += x * x * x
        s4 += x * x * x * x
        sy += y
        sxy += x * y
        sx2y += x * x * y
    }

    # normal equations by Cramer's rule; the sum of x is zero
    det = readings * (s2 * s4 - s3 * s3) - s2 * s2 * s2
    b = (readings * (sxy * s4 - s3 * sx2y) + sy * s3 * s2 - s2 * s2 * sxy) / det
    c = (readings * (s2 * sx2y - sxy * s3) - sy * s2 * s2) / det
    frequency[f] = (phase[readings - 1] - phase[0]) / ((readings - 1) * period)
    drift[f] = 2 * c / (b * period)
    cycles[f] = phase[readings - 1] - phase[0]
}

END {
    if (failed) exit 1
    if (file < 1 || file > 2) fail("one or two waveforms expected, " file + 0 " given")
    for (f = 1; f <= file; f++) fit(f)
    if (failed) exit 1
    suffix[1] = file == 2 ? "_first" : ""
    suffix[2] = "_second"
    for (f = 1; f <= file; f++) {
        printf "f%s_ghz = %.6f\n", suffix[f], frequency[f] / 1e9
        printf "drift%s_ppm_us = %.1f\n", suffix[f], drift[f]
        printf "cycles%s = %.2f\n", suffix[f], cycles[f]
    }
    if (file == 2) {
        pull = (frequency[2] / frequency[1] - 1) * 100
        printf "pull_signed_pct = %.4f\n", pull
        printf "pull_pct = %.4f\n", pull < 0 ? -pull : pull
    }
}
