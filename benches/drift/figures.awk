# ==============================================================================
# figures.awk    Drift bench figures from its ring points
# ==============================================================================
# Reads "TEMP BAND VCTRL F" points. Each band found at one extreme (band_cold,
# band_hot) is judged at the other by its margin: the distance of target
# inside [f(0.30 V), f(0.90 V)] there, in % of target, negative outside.
# margin_pct is the worse of the two. Each band's gain over 60 mV about its
# lock voltage there (lock_cold, lock_hot) is set against its gain over
# 60 mV about vmid, and gain_ratio is the smaller of the two ratios. A
# missing frequency or lock voltage fails.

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

function gain(t, b, v) {
    return (point(t, b, v + 0.03) - point(t, b, v - 0.03)) / 0.06
}

END {
    if (failed) exit 1
    if (lock_cold !~ /^0\.[0-9]+$/ || lock_hot !~ /^0\.[0-9]+$/) {
        printf "drift: no lock voltage given ('%s', '%s')\n", lock_cold, lock_hot > "/dev/stderr"
        exit 1
    }
    f_cold = point(cold, band_cold, vmid)
    f_hot = point(hot, band_hot, vmid)
    cold_low = point(hot, band_cold, 0.30)
    cold_high = point(hot, band_cold, 0.90)
    hot_low = point(cold, band_hot, 0.30)
    hot_high = point(cold, band_hot, 0.90)
    cold_gain_vmid = gain(hot, band_cold, vmid)
    cold_gain_lock = gain(hot, band_cold, lock_cold)
    hot_gain_vmid = gain(cold, band_hot, vmid)
    hot_gain_lock = gain(cold, band_hot, lock_hot)
    if (failed) exit 1
    if (cold_gain_vmid <= 0 || hot_gain_vmid <= 0) {
        print "drift: the gain at vmid is not positive" > "/dev/stderr"
        exit 1
    }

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
    cold_ratio = sprintf("%.3f", cold_gain_lock / cold_gain_vmid)
    hot_ratio = sprintf("%.3f", hot_gain_lock / hot_gain_vmid)
    printf "vctrl_lock_band_cold_at_hot_v = %s\n", lock_cold
    printf "vctrl_lock_band_hot_at_cold_v = %s\n", lock_hot
    printf "gain_ghz_v_band_cold_at_hot_vmid = %.4f\n", cold_gain_vmid
    printf "gain_ghz_v_band_cold_at_hot_lock = %.4f\n", cold_gain_lock
    printf "gain_ghz_v_band_hot_at_cold_vmid = %.4f\n", hot_gain_vmid
    printf "gain_ghz_v_band_hot_at_cold_lock = %.4f\n", hot_gain_lock
    printf "gain_ratio_band_cold = %s\n", cold_ratio
    printf "gain_ratio_band_hot = %s\n", hot_ratio
    printf "gain_ratio = %.3f\n", (cold_ratio + 0 < hot_ratio + 0 ? cold_ratio : hot_ratio)
}
