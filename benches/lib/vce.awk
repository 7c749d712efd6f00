# ==============================================================================
# vce.awk    Largest Vce of any npn13G2 in operating points
# ==============================================================================
# The first file is ngspice's expanded listing (listing e), the others are
# operating points, as many as the variable points says, printed by "print
# all" (NODE = VALUE) or written by wrnodev (.ic v(NODE) = VALUE). Only
# devices of the npn13G2 model are judged, never npn13G2v. Prints the figure,
# and the device and the file where it occurs on stderr. A node without a
# voltage, a garbled value or a listing without an npn13G2 fails.

function fail(message) {
    print "vce: " message > "/dev/stderr"
    failed = 1
    exit 1
}

FNR == 1 { files++ }

files == 1 {
    if ($2 == ":" && $3 ~ /^q\./ && $9 ~ /(^|:)npn13g2_nx_vbic$/) {
        devices++
        name[devices] = $3; collector[devices] = $4; emitter[devices] = $6
    }
    next
}

NF == 0 || $1 ~ /^\*/ { next }

# wrnodev lines
$1 == ".ic" && NF == 4 && $3 == "=" && $2 ~ /^v\(.+\)$/ {
    $1 = substr($2, 3, length($2) - 3)
    $2 = "="
    $3 = $4
    NF = 3
}

$2 == "=" && NF == 3 {
    if ($3 !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) fail("not a number in " FILENAME ": " $0)
    volt[FILENAME, $1] = $3 + 0
    if (!(FILENAME in seen)) { seen[FILENAME] = 1; read++ }
    next
}

{ fail("unknown line in " FILENAME ": " $0) }

END {
    if (failed) exit 1
    if (points !~ /^[1-9][0-9]*$/) fail("points not given")
    if (read != points) fail(sprintf("%d of %d operating points read", read, points))
    if (devices == 0) fail("no npn13G2 in the listing")
    found = 0
    for (file in seen) {
        volt[file, "0"] = 0
        for (k = 1; k <= devices; k++) {
            if (!((file, collector[k]) in volt) || !((file, emitter[k]) in volt))
                fail("no voltage for " name[k] " in " file)
            vce = volt[file, collector[k]] - volt[file, emitter[k]]
            if (!found || vce > best) { found = 1; best = vce; where = name[k]; which = file }
        }
    }
    sub(/^q\./, "", where)
    sub(/\.qnpn13g2$/, "", where)
    printf "npn_vce_max_v = %.4f\n", best
    printf "vce: largest npn13G2 Vce %.4f V, %s in %s\n", best, where, which > "/dev/stderr"
}
