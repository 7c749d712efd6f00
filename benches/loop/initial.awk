# ==============================================================================
# initial.awk    Initial voltages of a closed-loop run
# ==============================================================================
# awk -v vdd=V -v bench=NAME [-v converter=1] -f initial.awk PRESET.ic START.ic
# The slow blocks and the ring take the preset deck's operating point, the
# other blocks the start run's voltages, with these exceptions:
# - each control input starts at its source's level (one nanosecond after
#   the ramp the rz inputs were still 30 mV off, and the bypass switches'
#   gate charge then put 6 mV on vctrl);
# - the dividers' clock gates start at their bias pin's level and their
#   coupling caps at the clock's, as in the running divider (0.5 V high in
#   the start run, they slowed the ring by 1.5 % for 15 ns);
# - hold is low;
# - p0 and n0 start 0.1 V apart, so that the ring starts the same way every
#   run;
# - with converter=1, the input of div2s's CML-to-CMOS converter and its
#   dummy start at the converter's trip point (from the start run's 1.5 V
#   they take 9 ns to give the first ck4 edge).
# Temperature and substrate nodes, and supply nets split for ammeters, are
# left to the run's own operating point.

FNR == NR { if ($1 == ".ic") slow[$2] = $4; next }

$1 != ".ic" || $2 ~ /^v\((vdd|vdd25)\)$/ || $2 ~ /^v\(xpll\.(vdd|vdd25)_/ || $2 ~ /\.(t|dt|s1)\)$/ { next }

$2 ~ /_source\)$/ { net = $2; sub(/_source\)$/, ")", net); source[net] = $4; next }

{
    name[++nodes] = $2
    value[$2] = $4
    if ($2 ~ /^v\(xpll\.(x(bias|pump|filter|vtoi|ring)\.|(vctrl|vmid|ifine|iband|ib_[a-z0-9]+|p0|n0|p1|n1|p2|n2)\))/) {
        if (!($2 in slow)) { print bench ": no operating point for " $2 > "/dev/stderr"; failed = 1; exit 1 }
        value[$2] = slow[$2]
    }
}

function set(node, to) {
    if (!(node in value)) { print bench ": no node " node > "/dev/stderr"; failed = 1; exit 1 }
    value[node] = to
}

END {
    if (failed) exit 1
    for (net in source)
        if (net in value) value[net] = source[net]
    set("v(hold)", 0)
    set("v(xpll.xpfd.reset_b)", vdd)
    set("v(xpll.p0)", value["v(xpll.p0)"] + 0.05)
    set("v(xpll.n0)", value["v(xpll.n0)"] - 0.05)
    set("v(xpll.xdiv2.gp)", value["v(xpll.ib_div2)"])
    set("v(xpll.xdiv2.gn)", value["v(xpll.ib_div2)"])
    set("v(xpll.xdiv2s.gp)", value["v(xpll.ib_div2s)"])
    set("v(xpll.xdiv2s.gn)", value["v(xpll.ib_div2s)"])
    set("v(xpll.xdiv2.xcp.1)", value["v(xpll.p0)"])
    set("v(xpll.xdiv2.xcn.1)", value["v(xpll.n0)"])
    set("v(xpll.xdiv2s.xcp.1)", value["v(xpll.d1p)"])
    set("v(xpll.xdiv2s.xcn.1)", value["v(xpll.d1n)"])
    if (converter) {
        set("v(xpll.xdiv2s.xi)", value["v(xpll.xdiv2s.vtrip)"])
        set("v(xpll.xdiv2s.xd)", value["v(xpll.xdiv2s.vtrip)"])
    }
    if (failed) exit 1
    for (k = 1; k <= nodes; k++)
        printf ".ic %s = %s\n", name[k], value[name[k]]
}
