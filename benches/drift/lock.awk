# ==============================================================================
# lock.awk    Lock voltage of one band at one temperature
# ==============================================================================
# Reads "TEMP BAND VCTRL F" points and prints the vctrl at which band runs at
# target at temp, linear between the points at 0.30 V, vmid - 0.03 V,
# vmid + 0.03 V and 0.90 V, rounded to 10 mV and kept 30 mV inside the
# window, so that a point either side of it still lies inside. A target
# outside the band's range gives the nearer end. A missing point fails.

function point(v,    key) {
    key = sprintf("%.2f", v)
    if (!(key in f)) {
        printf "drift: no frequency at %s C, band %d, %s V\n", temp, band, key > "/dev/stderr"
        failed = 1
        exit 1
    }
    return f[key]
}

$1 + 0 == temp + 0 && $2 + 0 == band + 0 { f[sprintf("%.2f", $3)] = $4 }

END {
    if (failed) exit 1
    level[1] = 0.30; level[2] = vmid - 0.03; level[3] = vmid + 0.03; level[4] = 0.90
    for (k = 1; k <= 4; k++) freq[k] = point(level[k])
    if (target <= freq[1]) lock = level[1]
    else if (target >= freq[4]) lock = level[4]
    else
        for (k = 1; k < 4; k++)
            if (target >= freq[k] && target <= freq[k + 1]) {
                lock = level[k] + (target - freq[k]) * (level[k + 1] - level[k]) / (freq[k + 1] - freq[k])
                break
            }
    if (lock < 0.33) lock = 0.33
    if (lock > 0.87) lock = 0.87
    printf "%.2f\n", lock
}
