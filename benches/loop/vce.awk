# ==============================================================================
# vce.awk    Largest npn13G2 collector-emitter voltage in a deck
# ==============================================================================
# Reads ngspice's expanded listing, then one or more node-voltage snapshots
# (wrnodev). Only the kit's npn13G2 counts: npn13G2v has its own, higher
# vce_max. Terminal nodes are taken from the wrapper's ports, so the voltage
# includes the drop on the device's own collector and emitter resistance.

function fail(message) {
    printf "vce: %s\n", message > "/dev/stderr"
    failed = 1
    exit 1
}

# device lines of the listing
FNR == 1 { files++ }
files == 1 && $2 == ":" && $3 ~ /^q\./ {
    if (NF < 9) fail("short device line " FNR " of " FILENAME)
    if ($9 !~ /:npn13g2_nx_vbic$/) next
    name = $3
    sub(/^q\./, "", name)
    sub(/\.qnpn13g2$/, "", name)
    devices++
    device[devices] = name
    collector[devices] = $4
    emitter[devices] = $6
    next
}

# snapshots
files > 1 && /^\.ic / {
    line = $0
    if (!match(line, /v\([^)]*\)/)) fail("unread line " FNR " of " FILENAME)
    node = substr(line, RSTART + 2, RLENGTH - 3)
    value = line
    sub(/^[^=]*=[ \t]*/, "", value)
    if (value !~ /^-?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) fail("bad value in line " FNR " of " FILENAME)
    voltage[files, node] = value + 0
    nodes[files]++
    next
}

END {
    if (failed) exit 1
    if (files < 2) fail("no snapshot")
    if (devices == 0) fail("no npn13G2 in the listing")
    best = -1e9
    for (snapshot = 2; snapshot <= files; snapshot++) {
        if (nodes[snapshot] == 0) fail("empty snapshot " snapshot - 1)
        voltage[snapshot, "0"] = 0
        for (k = 1; k <= devices; k++) {
            if (!((snapshot, collector[k]) in voltage) || !((snapshot, emitter[k]) in voltage))
                fail("no voltage for " device[k] " in snapshot " snapshot - 1)
            vce = voltage[snapshot, collector[k]] - voltage[snapshot, emitter[k]]
            if (vce > best) {
                best = vce
                at = device[k]
                taken = snapshot - 1
            }
        }
    }
    printf "npn_vce_max_v = %.4f\n", best
    printf "npn_vce_device: %s in snapshot %d\n", at, taken
}
