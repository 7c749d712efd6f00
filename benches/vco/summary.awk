# ==============================================================================
# summary.awk    VCO bench figures from tail currents and anchor frequencies
# ==============================================================================
# Input lines (ngspice echo output, collected by run):
#   dc     BAND VCTRL ITAIL                      DC tail current, A
#   fine   BAND VCTRL ITAIL                      same, fine vctrl steps in one band
#   tran   BAND VCTRL F ITAIL SWING CYCLES       transient anchor, F in GHz
#   check  BAND VCTRL F ITAIL SWING CYCLES       transient kept out of the interpolation
#   slope  BAND VCTRL F ITAIL SWING CYCLES       loop band transient, direct use only
#   verify BAND VCTRL F ITAIL SWING CYCLES       transient at the lock voltage
# Variables: mode (sweep, lock, loopband, points, fest), target (GHz); for
# mode fest also band and vctrl. Any missing or malformed input is fatal.

function fail(message) {
    print "summary: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text, what) {
    if (text !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) fail("not a number in " what ": '" text "'")
    return text + 0
}

function key(b, v) { return b ":" sprintf("%.2f", v) }

# frequency at tail current i, log-log linear between neighbouring anchors
function interp(i,    k) {
    if (i < anchor_i[1] * 0.9999 || i > anchor_i[anchors] * 1.0001)
        fail(sprintf("tail current %.4g A outside the anchors (%.4g to %.4g A)", i, anchor_i[1], anchor_i[anchors]))
    for (k = 1; k < anchors - 1 && i > anchor_i[k + 1]; k++) ;
    return exp(log(anchor_f[k]) + (log(i) - log(anchor_i[k])) * (log(anchor_f[k + 1]) - log(anchor_f[k])) / (log(anchor_i[k + 1]) - log(anchor_i[k])))
}

# DC tail current of a point, or the given fallback
function dc_of(b, v, fallback) {
    if (key(b, v) in dc) return dc[key(b, v)]
    if (key(b, v) in fine_at) return fine_at[key(b, v)]
    return fallback
}

function vname(v,    s) { s = sprintf("%.2f", v); sub(/\./, "p", s); return s }

BEGIN {
    if (target == "") target = 3.2
    if (mode !~ /^(sweep|lock|loopband|points|fest)$/) fail("unknown mode '" mode "'")
}

NF == 0 { next }

$1 == "dc" || $1 == "fine" {
    if (NF != 4) fail("bad line: " $0)
    b = number($2, "band"); v = number($3, "vctrl"); i = number($4, "current")
    if (b < 0 || b > 127 || b != int(b)) fail("band out of range: " $0)
    if (i <= 0) fail("tail current not positive: " $0)
    if ($1 == "dc") { dc[key(b, v)] = i; dc_count++ }
    else { fine_n++; fine_v[fine_n] = v; fine_i[fine_n] = i; fine_band = b; fine_at[key(b, v)] = i }
    next
}

$1 == "tran" || $1 == "check" || $1 == "slope" || $1 == "verify" {
    if (NF != 7) fail("bad line: " $0)
    b = number($2, "band"); v = number($3, "vctrl"); f = number($4, "frequency")
    i = number($5, "current"); s = number($6, "swing"); c = number($7, "cycles")
    if (f <= 0 || i <= 0 || c < 2) fail("no oscillation in: " $0)
    if ($1 == "tran") {
        tran_n++; tran_b[tran_n] = b; tran_v[tran_n] = v; tran_f[tran_n] = f; tran_i[tran_n] = i; tran_s[tran_n] = s
        tf[key(b, v)] = f
    } else if ($1 == "slope") {
        tf[key(b, v)] = f
    } else if ($1 == "check") {
        check_n++; check_f[check_n] = f; check_i[check_n] = i
    } else {
        verify_f = f; verify_seen = 1
    }
    next
}

{ fail("unknown line: " $0) }

END {
    if (failed) exit 1

    # step size guide for run: an upper bound of the frequency at the DC
    # current of one point, 12 GHz per mA (the ring runs at 6 to 9)
    if (mode == "fest") {
        if (key(band, vctrl) in dc) printf "%.3g\n", 1.2e4 * dc[key(band, vctrl)]
        else if (key(band, vctrl) in fine_at) printf "%.3g\n", 1.2e4 * fine_at[key(band, vctrl)]
        else print 12
        exit 0
    }

    # anchors sorted by tail current; the DC current of the same point is
    # used where there is one, because the interpolation looks up DC currents
    # and the mean current of an oscillating stage differs from it by ~0.4%
    anchors = tran_n
    for (n = 1; n <= tran_n; n++) { anchor_i[n] = dc_of(tran_b[n], tran_v[n], tran_i[n]); anchor_f[n] = tran_f[n] }
    for (n = 2; n <= anchors; n++)
        for (m = n; m > 1 && anchor_i[m] < anchor_i[m - 1]; m--) {
            t = anchor_i[m]; anchor_i[m] = anchor_i[m - 1]; anchor_i[m - 1] = t
            t = anchor_f[m]; anchor_f[m] = anchor_f[m - 1]; anchor_f[m - 1] = t
        }
    for (n = 2; n <= anchors; n++)
        if (anchor_i[n] <= anchor_i[n - 1] * 1.00001 && mode != "points") fail("two anchors at the same tail current")

    if (mode == "points") {
        if (tran_n == 0) fail("no transient points")
        for (n = 1; n <= tran_n; n++)
            printf "f_ghz_b%d_v%s = %.5f\n", tran_b[n], vname(tran_v[n]), tran_f[n]
        # loop band: the band whose frequency at 0.6 V, linear in vctrl between
        # its own points (or a single point within 50 mV), is nearest the target
        best = -1
        for (n = 1; n <= tran_n; n++) {
            b = tran_b[n]
            if (b in seen) continue
            seen[b] = 1
            lo = -1; hi = -1
            for (m = 1; m <= tran_n; m++) if (tran_b[m] == b) {
                if (tran_v[m] <= 0.6 && (lo < 0 || tran_v[m] > tran_v[lo])) lo = m
                if (tran_v[m] >= 0.6 && (hi < 0 || tran_v[m] < tran_v[hi])) hi = m
            }
            if (lo > 0 && hi > 0 && tran_v[hi] > tran_v[lo]) f_mid = tran_f[lo] + (0.6 - tran_v[lo]) * (tran_f[hi] - tran_f[lo]) / (tran_v[hi] - tran_v[lo])
            else if (lo > 0 && 0.6 - tran_v[lo] <= 0.05) f_mid = tran_f[lo]
            else if (hi > 0 && tran_v[hi] - 0.6 <= 0.05) f_mid = tran_f[hi]
            else continue
            if (best < 0 || abs_diff(f_mid, target) < best_diff) { best = b; best_diff = abs_diff(f_mid, target) }
        }
        if (best >= 0) {
            printf "loop_band = %d\n", best
            lo = -1; hi = -1
            for (n = 1; n <= tran_n; n++) if (tran_b[n] == best) {
                if (lo < 0 || tran_v[n] < tran_v[lo]) lo = n
                if (hi < 0 || tran_v[n] > tran_v[hi]) hi = n
            }
            if (tran_v[hi] > tran_v[lo]) printf "kvco_ghz_per_v = %.4f\n", (tran_f[hi] - tran_f[lo]) / (tran_v[hi] - tran_v[lo])
            lock_done = 0
            for (n = 1; n <= tran_n && !lock_done; n++) for (m = 1; m <= tran_n && !lock_done; m++)
                if (tran_b[n] == best && tran_b[m] == best && tran_v[m] > tran_v[n] && tran_f[n] <= target && tran_f[m] >= target) {
                    printf "vctrl_lock_v = %.4f\n", tran_v[n] + (target - tran_f[n]) * (tran_v[m] - tran_v[n]) / (tran_f[m] - tran_f[n])
                    lock_done = 1
                }
        }
        exit 0
    }

    if (anchors < 2) fail("fewer than two anchors")
    for (n = 2; n <= anchors; n++)
        if (anchor_f[n] <= anchor_f[n - 1]) fail(sprintf("frequency falls with tail current between %.4g and %.4g A", anchor_i[n - 1], anchor_i[n]))

    # band nearest the target at 0.6 V
    for (b = 0; b <= 127; b++) {
        if (!(key(b, 0.6) in dc)) fail("no DC point for band " b " at 0.60 V")
        f6[b] = (key(b, 0.6) in tf) ? tf[key(b, 0.6)] : interp(dc[key(b, 0.6)])
    }
    lb = 0
    for (b = 1; b <= 127; b++) if (abs_diff(f6[b], target) < abs_diff(f6[lb], target)) lb = b
    if (mode == "loopband") { print lb; exit 0 }

    # vctrl for the target in the loop band, from the fine DC steps
    if (fine_n < 2 || fine_band != lb) fail("no fine vctrl steps in the loop band " lb)
    lock_v = ""
    for (n = 2; n <= fine_n; n++) {
        fa = interp(fine_i[n - 1]); fb = interp(fine_i[n])
        if (fa <= target && fb >= target) { lock_v = fine_v[n - 1] + (target - fa) * (fine_v[n] - fine_v[n - 1]) / (fb - fa); break }
    }
    if (lock_v == "") fail(sprintf("%.3f GHz is outside band %d's fine range", target, lb))
    if (!(key(lb, 0.3) in tf) || !(key(lb, 0.9) in tf)) fail("no transient at 0.30 and 0.90 V in the loop band")
    kvco = (tf[key(lb, 0.9)] - tf[key(lb, 0.3)]) / 0.6

    if (mode == "lock") {
        printf "loop_band = %d\n", lb
        printf "f_loop_band_ghz = %.4f\n", f6[lb]
        printf "kvco_ghz_per_v = %.4f\n", kvco
        printf "vctrl_lock_v = %.4f\n", lock_v
        if (verify_seen) printf "f_lock_ghz = %.4f\n", verify_f
        exit 0
    }

    # whole sweep
    if (dc_count < 384) fail("only " dc_count " of 384 DC points")
    if (!(key(0, 0.3) in tf) || !(key(127, 0.9) in tf)) fail("no transient at band 0, 0.30 V or band 127, 0.90 V")
    fine_range = 1e9; fine_band_worst = -1
    for (b = 0; b <= 127; b++) {
        if (!(key(b, 0.3) in dc) || !(key(b, 0.9) in dc)) fail("no DC point for band " b " at 0.30 or 0.90 V")
        f3 = (key(b, 0.3) in tf) ? tf[key(b, 0.3)] : interp(dc[key(b, 0.3)])
        f9 = (key(b, 0.9) in tf) ? tf[key(b, 0.9)] : interp(dc[key(b, 0.9)])
        side = f9 - f6[b] < f6[b] - f3 ? f9 - f6[b] : f6[b] - f3
        if (side / f6[b] < fine_range) { fine_range = side / f6[b]; fine_band_worst = b }
    }
    step = -1e9
    for (b = 0; b < 127; b++) if ((f6[b + 1] - f6[b]) / f6[b] > step) { step = (f6[b + 1] - f6[b]) / f6[b]; step_band = b }
    check = 0
    for (n = 1; n <= check_n; n++) {
        fi = interp(dc_of(check_b[n], check_v[n], check_i[n]))
        if (abs_diff(fi, check_f[n]) / check_f[n] > check) check = abs_diff(fi, check_f[n]) / check_f[n]
    }
    swing_min = 1e9; swing_max = 0
    for (n = 1; n <= tran_n; n++) { if (tran_s[n] < swing_min) swing_min = tran_s[n]; if (tran_s[n] > swing_max) swing_max = tran_s[n] }

    printf "f_low_ghz = %.4f\n", tf[key(0, 0.3)]
    printf "f_high_ghz = %.4f\n", tf[key(127, 0.9)]
    printf "fine_range_pct = %.3f\n", 100 * fine_range
    printf "fine_range_band = %d\n", fine_band_worst
    printf "band_step_pct = %.3f\n", 100 * step
    printf "band_step_band = %d\n", step_band
    printf "loop_band = %d\n", lb
    printf "kvco_ghz_per_v = %.4f\n", kvco
    printf "vctrl_lock_v = %.4f\n", lock_v
    if (verify_seen) printf "f_lock_ghz = %.4f\n", verify_f
    printf "swing_min_v = %.4f\n", swing_min
    printf "swing_max_v = %.4f\n", swing_max
    printf "interp_check_pct = %.3f\n", 100 * check
    printf "anchors = %d\n", anchors
}

function abs_diff(a, b) { return a > b ? a - b : b - a }
