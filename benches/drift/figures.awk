# ==============================================================================
# figures.awk    Drift bench figures from its ring points
# ==============================================================================
# Reads "TEMP BAND VCTRL F" points. Each band found at one extreme (band_cold,
# band_hot) is judged at the other by its margin: the distance of target
# inside [f(0.30 V), f(0.90 V)] there, in % of target, negative outside.
# margin_pct is the worse of the two. A missing frequency fails.

function point(t, b, v,    key) {
    key = t SUBSEP b SUBSEP sprintf("%.2f", v)
    if (!(key in f)) {
        printf "drift: no frequency at %s C, band %d, %.2f V\n", t, b, v > "/dev/stderr"
        failed = 1
        exit 1
    }
    return f[key]
}

function margin(low, high,    m) {
    m = target - low
    if (high - target < m) m = high - target
    return 100 * m / target
}

{
    f[$1 SUBSEP ($2 + 0) SUBSEP sprintf("%.2f", $3)] = $4
    if (sprintf("%.2f", $3) == sprintf("%.2f", vmid)) search[++searched] = $0
}

END {
    if (failed) exit 1
    f_cold = point(cold, band_cold, vmid)
    f_hot = point(hot, band_hot, vmid)
    cold_low = point(hot, band_cold, 0.30)
    cold_high = point(hot, band_cold, 0.90)
    hot_low = point(cold, band_hot, 0.30)
    hot_high = point(cold, band_hot, 0.90)
    if (failed) exit 1

    # search points, coldest first
    for (i = 1; i <= searched; i++)
        for (j = i + 1; j <= searched; j++) {
            split(search[i], a, " "); split(search[j], b, " ")
            if (b[1] + 0 < a[1] + 0 || (b[1] + 0 == a[1] + 0 && b[2] + 0 < a[2] + 0)) {
                keep = search[i]; search[i] = search[j]; search[j] = keep
            }
        }
    for (i = 1; i <= searched; i++) {
        split(search[i], a, " ")
        printf "search_ghz_t%s_b%d = %s\n", (a[1] < 0 ? "m" (-a[1]) : a[1]), a[2], a[4]
    }

    cold_margin = sprintf("%.3f", margin(cold_low, cold_high))
    hot_margin = sprintf("%.3f", margin(hot_low, hot_high))
    printf "vmid_v = %s\n", vmid
    printf "band_cold = %s\n", band_cold
    printf "band_hot = %s\n", band_hot
    printf "f_ghz_band_cold_at_cold = %s\n", f_cold
    printf "f_ghz_band_hot_at_hot = %s\n", f_hot
    printf "offset_band_cold_pct = %.3f\n", 100 * (f_cold - target) / target
    printf "offset_band_hot_pct = %.3f\n", 100 * (f_hot - target) / target
    printf "f_ghz_band_cold_at_hot_0p30 = %s\n", cold_low
    printf "f_ghz_band_cold_at_hot_0p90 = %s\n", cold_high
    printf "f_ghz_band_hot_at_cold_0p30 = %s\n", hot_low
    printf "f_ghz_band_hot_at_cold_0p90 = %s\n", hot_high
    printf "margin_band_cold_pct = %s\n", cold_margin
    printf "margin_band_hot_pct = %s\n", hot_margin
    printf "margin_pct = %.3f\n", (cold_margin + 0 < hot_margin + 0 ? cold_margin : hot_margin)
}
