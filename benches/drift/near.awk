# ==============================================================================
# near.awk    Time step guide for the drift bench's ring points
# ==============================================================================
# Reads "TEMP BAND VCTRL I" DC tail currents, then "TEMP BAND VCTRL F"
# points, and prints "F,I" of the point at temp nearest target, for the VCO
# bench's --near. Prints nothing when no point at temp has both. A malformed
# line is fatal.

function fail(message) {
    print "near: " message > "/dev/stderr"
    failed = 1
    exit 1
}

NF != 4 || $4 !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ || $4 + 0 <= 0 { fail("bad line: " $0) }

FNR == NR { if ($1 == temp) current[$2 " " $3] = $4; next }

$1 == temp && ($2 " " $3) in current {
    d = $4 - target
    if (d < 0) d = -d
    if (best == "" || d < nearest) { best = $4 "," current[$2 " " $3]; nearest = d }
}

END {
    if (failed) exit 1
    if (temp == "" || target == "") fail("temp and target must be set")
    if (best != "") print best
}
