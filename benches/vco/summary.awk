# ==============================================================================
# summary.awk    VCO bench figures from tail currents and transient points
# ==============================================================================
# Input lines (ngspice echo output, collected by run):
#   dc     BAND VCTRL ITAIL                        DC tail current, A
#   fine   BAND VCTRL ITAIL                        same, fine vctrl steps in one band
#   tran   BAND VCTRL F ITAIL SWING CYCLES STEPS   anchor of the interpolation, F in GHz
#   point  BAND VCTRL F ITAIL SWING CYCLES STEPS   transient used as it is, never an anchor
#   verify BAND VCTRL F ITAIL SWING CYCLES STEPS   transient at the lock voltage
#   push_low, push_high (same fields)              loop band at vmid, vdd25 at
#                                                  supply_low and supply_high
# STEPS is the number of maximum time steps in one cycle.
# Variables: mode (sweep, lock, loopband, points, fest, anchors, judge),
# target (GHz), vmid (V, the centre of every band's fine range), supply_low
# and supply_high (V, vdd25 of the push lines, needed in sweep mode); band and
# vctrl for fest, with near_f and near_i optional, count for anchors, rows
# (all or loop) for judge, and for judge the fine range under which
# (fine_judge) and the band step over which (step_judge) the worst band is
# run as a transient.
# Any missing or malformed input is fatal.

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

# frequency at tail current i: a monotone cubic (Fritsch-Carlson) through the
# anchors in log f over log I, which follows the bend of f(I) that straight
# segments cut by up to 0.5 % between anchors
function interp(i,    k, h, t, a, b) {
    if (i < anchor_i[1] * 0.9999 || i > anchor_i[anchors] * 1.0001)
        fail(sprintf("tail current %.4g A outside the anchors (%.4g to %.4g A)", i, anchor_i[1], anchor_i[anchors]))
    if (!slopes_done) pchip_slopes()
    for (k = 1; k < anchors - 1 && i > anchor_i[k + 1]; k++) ;
    h = ax[k + 1] - ax[k]; t = (log(i) - ax[k]) / h
    a = (1 - t) * (1 - t); b = t * t
    return exp(ay[k] * (1 + 2 * t) * a + ay[k + 1] * (3 - 2 * t) * b + h * t * a * ad[k] - h * (1 - t) * b * ad[k + 1])
}

function pchip_slopes(    k, n, h0, h1, d0, d1, w1, w2) {
    n = anchors
    for (k = 1; k <= n; k++) { ax[k] = log(anchor_i[k]); ay[k] = log(anchor_f[k]) }
    for (k = 1; k < n; k++) delta[k] = (ay[k + 1] - ay[k]) / (ax[k + 1] - ax[k])
    if (n == 2) { ad[1] = delta[1]; ad[2] = delta[1]; slopes_done = 1; return }
    for (k = 2; k < n; k++) {
        if (delta[k - 1] * delta[k] <= 0) { ad[k] = 0; continue }
        h0 = ax[k] - ax[k - 1]; h1 = ax[k + 1] - ax[k]
        w1 = 2 * h1 + h0; w2 = h1 + 2 * h0
        ad[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    }
    ad[1] = pchip_end(ax[2] - ax[1], ax[3] - ax[2], delta[1], delta[2])
    ad[n] = pchip_end(ax[n] - ax[n - 1], ax[n - 1] - ax[n - 2], delta[n - 1], delta[n - 2])
    slopes_done = 1
}

# end slope: three-point estimate, kept to the sign and size of the end segment
function pchip_end(h0, h1, d0, d1,    d) {
    d = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if (d * d0 <= 0) return 0
    if (d0 * d1 <= 0 && (d > 0 ? d : -d) > 3 * (d0 > 0 ? d0 : -d0)) return 3 * d0
    return d
}

# DC tail current of a point, or the given fallback
function dc_of(b, v, fallback) {
    if (key(b, v) in dc) return dc[key(b, v)]
    if (key(b, v) in fine_at) return fine_at[key(b, v)]
    return fallback
}

# frequency of a point: its transient, or the interpolation at its DC current
function f_at(b, v) {
    if (key(b, v) in tf) return tf[key(b, v)]
    if (!(key(b, v) in dc)) fail("no DC point for band " b " at " sprintf("%.2f", v) " V")
    return interp(dc[key(b, v)])
}

# relative step from band b to b + 1 at vmid; transients only if both are
function band_step(b) {
    if ((key(b, vmid) in tf) && (key(b + 1, vmid) in tf)) return (tf[key(b + 1, vmid)] - tf[key(b, vmid)]) / tf[key(b, vmid)]
    return (interp(dc[key(b + 1, vmid)]) - interp(dc[key(b, vmid)])) / interp(dc[key(b, vmid)])
}

# worse side of band b's fine range; transients only if all three are
function fine_range(b,    f3, f6, f9) {
    if ((key(b, 0.3) in tf) && (key(b, vmid) in tf) && (key(b, 0.9) in tf)) {
        f3 = tf[key(b, 0.3)]; f6 = tf[key(b, vmid)]; f9 = tf[key(b, 0.9)]
    } else {
        if (!(key(b, 0.3) in dc) || !(key(b, vmid) in dc) || !(key(b, 0.9) in dc)) fail("no DC points for band " b)
        f3 = interp(dc[key(b, 0.3)]); f6 = interp(dc[key(b, vmid)]); f9 = interp(dc[key(b, 0.9)])
    }
    return (f9 - f6 < f6 - f3 ? f9 - f6 : f6 - f3) / f6
}

function vname(v,    s) { s = sprintf("%.2f", v); sub(/\./, "p", s); return s }

function need(b, v) {
    if (!(key(b, v) in tf) && !(key(b, v) in listed)) { listed[key(b, v)] = 1; printf "%d %.2f\n", b, v }
}

BEGIN {
    if (target == "") target = 3.2
    if (fine_judge == "") fine_judge = 0.07
    if (step_judge == "") step_judge = 0.025
    if (vmid !~ /^0\.[0-9]+$/) fail("vmid missing or not a voltage: '" vmid "'")
    vmid = sprintf("%.2f", vmid) + 0
    if (mode !~ /^(sweep|lock|loopband|points|fest|anchors|judge)$/) fail("unknown mode '" mode "'")
}

NF == 0 { next }

$1 == "dc" || $1 == "fine" {
    if (NF != 4) fail("bad line: " $0)
    b = number($2, "band"); v = number($3, "vctrl"); i = number($4, "current")
    if (b < 0 || b > 127 || b != int(b)) fail("band out of range: " $0)
    if (i <= 0) fail("tail current not positive: " $0)
    if ($1 == "dc") { if (!(key(b, v) in dc)) dc_count++; dc[key(b, v)] = i }
    else { fine_n++; fine_v[fine_n] = v; fine_i[fine_n] = i; fine_band = b; fine_at[key(b, v)] = i }
    next
}

$1 == "tran" || $1 == "point" || $1 == "verify" {
    if (NF != 8) fail("bad line: " $0)
    b = number($2, "band"); v = number($3, "vctrl"); f = number($4, "frequency")
    i = number($5, "current"); s = number($6, "swing"); c = number($7, "cycles"); st = number($8, "steps")
    if (f <= 0 || i <= 0 || c < 2) fail("no oscillation in: " $0)
    if (st < 48.5) fail(sprintf("%.1f time steps a cycle in: %s", st, $0))
    tran_n++; tran_b[tran_n] = b; tran_v[tran_n] = v; tran_f[tran_n] = f; tran_i[tran_n] = i
    tran_s[tran_n] = s; tran_tag[tran_n] = $1
    if ($1 == "verify") { verify_f = f; verify_seen = 1 }
    else tf[key(b, v)] = f
    next
}

$1 == "push_low" || $1 == "push_high" {
    if (NF != 8) fail("bad line: " $0)
    b = number($2, "band"); v = number($3, "vctrl"); f = number($4, "frequency")
    number($5, "current"); number($6, "swing"); c = number($7, "cycles"); st = number($8, "steps")
    if (f <= 0 || c < 2) fail("no oscillation in: " $0)
    if (st < 48.5) fail(sprintf("%.1f time steps a cycle in: %s", st, $0))
    if ($1 in push_f) fail("two " $1 " lines")
    push_f[$1] = f; push_b[$1] = b; push_v[$1] = v
    next
}

{ fail("unknown line: " $0) }

END {
    if (failed) exit 1

    # anchors sorted by tail current; the DC current of the same point is
    # used where there is one, because the interpolation looks up DC currents
    # and the mean current of an oscillating stage differs from it by ~0.4%
    anchors = 0
    for (n = 1; n <= tran_n; n++) if (tran_tag[n] == "tran") {
        anchors++
        anchor_i[anchors] = dc_of(tran_b[n], tran_v[n], tran_i[n]); anchor_f[anchors] = tran_f[n]
    }
    for (n = 2; n <= anchors; n++)
        for (m = n; m > 1 && anchor_i[m] < anchor_i[m - 1]; m--) {
            t = anchor_i[m]; anchor_i[m] = anchor_i[m - 1]; anchor_i[m - 1] = t
            t = anchor_f[m]; anchor_f[m] = anchor_f[m - 1]; anchor_f[m - 1] = t
        }

    # time step guide for run: an upper bound of the frequency of one point,
    # 3 % above the interpolation inside the anchors, else 18 GHz per mA (the
    # buffered sampler lets band 19 at fast reach 15 GHz per mA). With a
    # transient already run at this corner and temperature (near_f GHz at a
    # DC tail current of near_i A), f(I) is bounded through it: the exponent
    # of f(I) lies between 0.7 and 1.2, so I^1.3 above it and I^0.5 below,
    # with 4 % on top.
    if (mode == "fest") {
        i = dc_of(band, vctrl, 0)
        if (near_f != "" || near_i != "") {
            near_f = number(near_f, "near_f"); near_i = number(near_i, "near_i")
            if (near_f <= 0 || near_i <= 0) fail("near point not positive")
        }
        if (i > 0 && anchors >= 2 && i >= anchor_i[1] && i <= anchor_i[anchors]) printf "%.4g\n", 1.03 * interp(i)
        else if (i > 0 && near_f > 0) {
            f = 1.04 * near_f * exp((i > near_i ? 1.3 : 0.5) * log(i / near_i))
            printf "%.4g\n", (f < 1.8e4 * i) ? f : 1.8e4 * i
        }
        else if (i > 0) printf "%.4g\n", 1.8e4 * i
        else print 12
        exit 0
    }

    # anchors for the sweep: both ends of the range, band 0 at vmid, and
    # bands at vmid spaced evenly in log current between them
    if (mode == "anchors") {
        if (dc_count < 384) fail("only " dc_count " of 384 DC points")
        i_low = dc[key(0, vmid)]; i_high = dc[key(127, 0.9)]
        pick[key(0, 0.3)] = 1; pick[key(0, vmid)] = 1; pick[key(127, 0.9)] = 1
        for (k = 1; k <= count; k++) {
            goal = exp(log(i_low) + k * (log(i_high) - log(i_low)) / (count + 1))
            best = 0
            for (b = 1; b <= 127; b++) if (abs_diff(log(dc[key(b, vmid)]), log(goal)) < abs_diff(log(dc[key(best, vmid)]), log(goal))) best = b
            pick[key(best, vmid)] = 1
        }
        for (p in pick) { split(p, part, ":"); printf "%d %s %.6e\n", part[1], part[2], dc[p] | "sort -g -k3" }
        exit 0
    }

    for (n = 2; n <= anchors; n++)
        if (anchor_i[n] <= anchor_i[n - 1] * 1.00001 && mode != "points") fail("two anchors at the same tail current")

    if (mode == "points") {
        if (tran_n == 0) fail("no transient points")
        for (n = 1; n <= tran_n; n++)
            printf "f_ghz_b%d_v%s = %.5f\n", tran_b[n], vname(tran_v[n]), tran_f[n]
        for (n = 1; n <= tran_n; n++) if (key(tran_b[n], tran_v[n]) in dc)
            printf "itail_dc_b%d_v%s = %.6e\n", tran_b[n], vname(tran_v[n]), dc[key(tran_b[n], tran_v[n])]
        # loop band: the band whose frequency at vmid, linear in vctrl between
        # its own points (or a single point within 50 mV), is nearest the target
        best = -1
        for (n = 1; n <= tran_n; n++) {
            b = tran_b[n]
            if (b in seen) continue
            seen[b] = 1
            lo = -1; hi = -1
            for (m = 1; m <= tran_n; m++) if (tran_b[m] == b) {
                if (tran_v[m] <= vmid && (lo < 0 || tran_v[m] > tran_v[lo])) lo = m
                if (tran_v[m] >= vmid && (hi < 0 || tran_v[m] < tran_v[hi])) hi = m
            }
            if (lo > 0 && hi > 0 && tran_v[hi] > tran_v[lo]) f_mid = tran_f[lo] + (vmid - tran_v[lo]) * (tran_f[hi] - tran_f[lo]) / (tran_v[hi] - tran_v[lo])
            else if (lo > 0 && vmid - tran_v[lo] <= 0.05) f_mid = tran_f[lo]
            else if (hi > 0 && tran_v[hi] - vmid <= 0.05) f_mid = tran_f[hi]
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

    # band nearest the target at vmid, and the next nearest
    for (b = 0; b <= 127; b++) f6[b] = f_at(b, vmid)
    lb = 0
    for (b = 1; b <= 127; b++) if (abs_diff(f6[b], target) < abs_diff(f6[lb], target)) lb = b
    if (mode == "loopband") { print lb; exit 0 }

    # points still to be run as transients: the loop band at 0.30 V, vmid and
    # 0.90 V and a neighbour within 0.5 % of a tie, and for rows = all the
    # worst band step and the worst fine range where they come within 0.5
    # and 1 point of their limits (3 and 6 %). Farther away the interpolation,
    # good to about 0.1 % of frequency, cannot change a verdict. A worst band
    # that the interpolation puts within 0.05 (step) or 0.1 point (fine) of a
    # band already run is not run as well: near a flat minimum each run only
    # hands the worst place to the next band.
    if (mode == "judge") {
        need(lb, 0.3); need(lb, vmid); need(lb, 0.9)
        for (b = lb - 1; b <= lb + 1; b += 2)
            if (b >= 0 && b <= 127 && abs_diff(f6[b], target) - abs_diff(f6[lb], target) < 0.005 * target) need(b, vmid)
        if (rows == "all") {
            if (dc_count < 384) fail("only " dc_count " of 384 DC points")
            worst = 0
            for (b = 1; b < 127; b++) if (band_step(b) > band_step(worst)) worst = b
            run_step = -1
            for (b = 0; b < 127; b++) if ((key(b, vmid) in tf) && (key(b + 1, vmid) in tf) && band_step(b) > run_step) run_step = band_step(b)
            if (band_step(worst) > step_judge && band_step(worst) > run_step + 0.0005) { need(worst, vmid); need(worst + 1, vmid) }
            worst = 0
            for (b = 1; b <= 127; b++) if (fine_range(b) < fine_range(worst)) worst = b
            run_fine = 1
            for (b = 0; b <= 127; b++) if ((key(b, 0.3) in tf) && (key(b, vmid) in tf) && (key(b, 0.9) in tf) && fine_range(b) < run_fine) run_fine = fine_range(b)
            if (fine_range(worst) < fine_judge && fine_range(worst) < run_fine - 0.001) { need(worst, 0.3); need(worst, vmid); need(worst, 0.9) }
        }
        exit 0
    }

    # vctrl for the target in the loop band: the fine DC steps through the
    # interpolation, corrected by the loop band's own transients (their ratio
    # to the interpolation, linear in vctrl between 0.30 V, vmid and 0.90 V)
    if (fine_n < 2 || fine_band != lb) fail("no fine vctrl steps in the loop band " lb)
    if (!(key(lb, 0.3) in tf) || !(key(lb, vmid) in tf) || !(key(lb, 0.9) in tf)) fail("no transients at 0.30 V, vmid and 0.90 V in the loop band " lb)
    for (k = 0; k < 3; k++) {
        corr_v[k] = (k == 0) ? 0.3 : (k == 1) ? vmid + 0 : 0.9
        if (!(key(lb, corr_v[k]) in fine_at)) fail("no fine DC step at " corr_v[k] " V in the loop band")
        corr[k] = tf[key(lb, corr_v[k])] / interp(fine_at[key(lb, corr_v[k])])
    }
    lock_v = ""
    for (n = 2; n <= fine_n; n++) {
        fa = interp(fine_i[n - 1]) * correction(fine_v[n - 1]); fb = interp(fine_i[n]) * correction(fine_v[n])
        if (fa <= target && fb >= target) { lock_v = fine_v[n - 1] + (target - fa) * (fine_v[n] - fine_v[n - 1]) / (fb - fa); break }
    }
    if (lock_v == "") fail(sprintf("%.3f GHz is outside band %d's fine range", target, lb))
    kvco = (tf[key(lb, 0.9)] - tf[key(lb, 0.3)]) / 0.6

    # local gain in the loop band over 60 mV at vmid and 30 mV at each end
    kvco_vmid = (fine_f(vmid + 0.03) - fine_f(vmid - 0.03)) / 0.06
    kvco_low = (fine_f(0.33) - fine_f(0.3)) / 0.03
    kvco_high = (fine_f(0.9) - fine_f(0.87)) / 0.03

    if (mode == "lock") {
        printf "loop_band = %d\n", lb
        printf "f_loop_band_ghz = %.4f\n", f6[lb]
        printf "kvco_ghz_per_v = %.4f\n", kvco
        print_gains()
        printf "vctrl_lock_v = %.4f\n", lock_v
        if (verify_seen) printf "f_lock_ghz = %.4f\n", verify_f
        exit 0
    }

    # whole sweep
    if (dc_count < 384) fail("only " dc_count " of 384 DC points")
    if (!(key(0, 0.3) in tf) || !(key(127, 0.9) in tf)) fail("no transient at band 0, 0.30 V or band 127, 0.90 V")
    fine_worst = 0
    for (b = 1; b <= 127; b++) if (fine_range(b) < fine_range(fine_worst)) fine_worst = b
    step_worst = 0
    for (b = 1; b < 127; b++) if (band_step(b) > band_step(step_worst)) step_worst = b
    check = 0; checked = 0
    for (n = 1; n <= tran_n; n++) if (tran_tag[n] == "point") {
        i = dc_of(tran_b[n], tran_v[n], 0)
        if (i == 0) fail("no DC point for the transient at band " tran_b[n] ", " tran_v[n] " V")
        d = abs_diff(interp(i), tran_f[n]) / tran_f[n]
        if (d > check) check = d
        checked++
    }
    if (checked == 0) fail("no transient point to check the interpolation")
    swing_min = 1e9; swing_max = 0
    for (n = 1; n <= tran_n; n++) { if (tran_s[n] < swing_min) swing_min = tran_s[n]; if (tran_s[n] > swing_max) swing_max = tran_s[n] }
    judged = ((key(fine_worst, 0.3) in tf) && (key(fine_worst, vmid) in tf) && (key(fine_worst, 0.9) in tf)) \
        + ((key(step_worst, vmid) in tf) && (key(step_worst + 1, vmid) in tf))

    printf "f_low_ghz = %.4f\n", tf[key(0, 0.3)]
    printf "f_high_ghz = %.4f\n", tf[key(127, 0.9)]
    printf "fine_range_pct = %.3f\n", 100 * fine_range(fine_worst)
    printf "fine_range_band = %d\n", fine_worst
    printf "band_step_pct = %.3f\n", 100 * band_step(step_worst)
    printf "band_step_band = %d\n", step_worst
    printf "worst_bands_on_transients = %d\n", judged
    printf "loop_band = %d\n", lb
    printf "f_loop_band_ghz = %.4f\n", f6[lb]
    printf "kvco_ghz_per_v = %.4f\n", kvco
    print_gains()
    printf "vctrl_lock_v = %.4f\n", lock_v
    if (verify_seen) printf "f_lock_ghz = %.4f\n", verify_f
    print_pushing()
    printf "swing_min_v = %.4f\n", swing_min
    printf "swing_max_v = %.4f\n", swing_max
    printf "interp_check_pct = %.3f\n", 100 * check
    printf "interp_checks = %d\n", checked
    printf "anchors = %d\n", anchors
}

# frequency change of the loop band at vmid per volt of vdd25, and its size
# against the gain at vmid
function print_pushing(    k, tag, pushing) {
    if (supply_low !~ /^[0-9.]+$/ || supply_high !~ /^[0-9.]+$/ || supply_high - supply_low <= 0)
        fail("supply_low and supply_high missing or not rising: '" supply_low "', '" supply_high "'")
    for (k = 0; k < 2; k++) {
        tag = k ? "push_high" : "push_low"
        if (!(tag in push_f)) fail("no " tag " point")
        if (push_b[tag] != lb || sprintf("%.2f", push_v[tag]) != sprintf("%.2f", vmid))
            fail(sprintf("%s point at band %d, %.2f V, not the loop band %d at vmid", tag, push_b[tag], push_v[tag], lb))
    }
    if (kvco_vmid <= 0) fail("gain at vmid not positive")
    pushing = (push_f["push_high"] - push_f["push_low"]) / (supply_high - supply_low)
    printf "f_supply_low_ghz = %.4f\n", push_f["push_low"]
    printf "f_supply_high_ghz = %.4f\n", push_f["push_high"]
    printf "pushing_ghz_per_v = %.4f\n", pushing
    printf "pushing_ratio = %.4f\n", (pushing < 0 ? -pushing : pushing) / kvco_vmid
}

function print_gains() {
    printf "kvco_vmid_ghz_per_v = %.4f\n", kvco_vmid
    printf "kvco_low_end_ghz_per_v = %.4f\n", kvco_low
    printf "kvco_high_end_ghz_per_v = %.4f\n", kvco_high
}

# frequency of the loop band at vctrl v from its fine DC step
function fine_f(v) {
    if (!(key(lb, v) in fine_at)) fail("no fine DC step at " sprintf("%.2f", v) " V in the loop band")
    return interp(fine_at[key(lb, v)]) * correction(v)
}

# ratio of transient to interpolation at vctrl v in the loop band
function correction(v) {
    if (v <= corr_v[1]) return corr[0] + (v - corr_v[0]) * (corr[1] - corr[0]) / (corr_v[1] - corr_v[0])
    return corr[1] + (v - corr_v[1]) * (corr[2] - corr[1]) / (corr_v[2] - corr_v[1])
}

function abs_diff(a, b) { return a > b ? a - b : b - a }
