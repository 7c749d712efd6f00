# ==============================================================================
# split.awk    Top level with one supply ammeter per block
# ==============================================================================
# Reads circuits/pll.sp and writes it back with each block instance's vdd25
# and vdd pins on nets of their own, joined to the supplies by zero-volt
# sources (v25_BLOCK, v12_BLOCK) inside the pll subcircuit. Each source's
# positive node is the block's net, so that its current, like a supply's,
# is negative when the block draws. Only instance
# lines and their continuations are changed, never the .subckt line, and
# nothing after a '$' comment.

function rename(first,    i) {
    for (i = first; i <= NF; i++) {
        if ($i == "$")
            break
        if ($i == "vdd25") {
            $i = "vdd25_" block
            high[block] = 1
        } else if ($i == "vdd") {
            $i = "vdd_" block
            low[block] = 1
        }
    }
}

BEGIN { inside = 0; blocks = 0 }

$1 == ".subckt" && $2 == "pll" { inside = 1; seen = 1; block = ""; print; next }

inside && $1 == ".ends" {
    if (blocks == 0) {
        print "split: no block in the pll subcircuit" > "/dev/stderr"
        failed = 1
        exit 1
    }
    print ""
    print "* supply ammeters"
    for (k = 1; k <= blocks; k++) {
        name = order[k]
        if (name in high)
            printf "v25_%s vdd25_%s vdd25 0\n", name, name
        if (name in low)
            printf "v12_%s vdd_%s vdd 0\n", name, name
    }
    print
    inside = 0
    next
}

inside && $1 ~ /^x/ { block = substr($1, 2) }

inside && ($1 ~ /^x/ || ($1 == "+" && block != "")) {
    had = (block in high) || (block in low)
    rename(2)
    if (!had && ((block in high) || (block in low)))
        order[++blocks] = block
    print
    next
}

inside && $1 !~ /^\+/ { block = "" }

{ print }

END {
    if (failed)
        exit 1
    if (!seen) {
        print "split: no pll subcircuit" > "/dev/stderr"
        exit 1
    }
    if (inside) {
        print "split: no .ends for the pll subcircuit" > "/dev/stderr"
        exit 1
    }
}
