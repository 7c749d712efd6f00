# ==============================================================================
# search.awk    Next bands of the drift bench's band search
# ==============================================================================
# Reads "TEMP BAND VCTRL F" points and, for the points at temp and vctrl,
# prints "found BAND", "stuck", or the bands still to simulate. Between the
# nearest simulated bands below and above target, log f is taken as linear in
# log(1 + band/48), the shape of the DAC, and the pair of bands around the
# estimate comes next. The search ends when two adjacent simulated bands
# straddle the target, or at band 0 or 127.

$1 == temp && $3 + 0 == vctrl + 0 { f[$2 + 0] = $4 }

END {
    count = 0; low = -1; high = -1
    for (b = 0; b <= 127; b++) if (b in f) {
        band[++count] = b
        if (f[b] <= target) low = b
        if (f[b] >= target && high < 0) high = b
    }
    if (low >= 0 && high >= 0 && high - low <= 1) {
        print "found", (target - f[low] <= f[high] - target) ? low : high
        exit
    }
    if (high == 0) { print "found", 0; exit }
    if (low == 127) { print "found", 127; exit }
    if (count < 2) { print "stuck"; exit }

    # fit through the bracket, or through the two bands nearest the target
    if (low >= 0 && high >= 0) { a = low; c = high }
    else if (high < 0) { a = band[count - 1]; c = band[count] }
    else { a = band[1]; c = band[2] }
    slope = (log(f[c]) - log(f[a])) / (log(1 + c / 48) - log(1 + a / 48))
    if (slope <= 0) { print "stuck"; exit }
    estimate = 48 * (exp(log(1 + a / 48) + (log(target) - log(f[a])) / slope) - 1)

    below = estimate < 0 ? 0 : int(estimate)
    if (low >= 0 && below < low) below = low
    if (high >= 0 && below > high - 1) below = high - 1
    if (below > 126) below = 126
    list = ""
    for (b = below; b <= below + 1; b++)
        if (!(b in f)) list = list (list == "" ? "" : ",") b
    print (list == "" ? "stuck" : list)
}
