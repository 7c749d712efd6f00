# ==============================================================================
# figures.awk    Supply power of the power run, by supply and block
# ==============================================================================
# Reads the power run's log: "supplies VDD25 VDD", one "columns" line naming
# the fields of the "cycle" lines, and one "cycle" line per reference cycle
# with the source currents averaged over it (negative into the circuit).
# The last `average` cycles are averaged. Every cycle from the one before
# them on must lie within `settle` percent of their mean, or the run has not
# settled and no figure is printed.

function fail(message) {
    print "power: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# shown VALUE PLACES: VALUE, or 0 where it would print as zero with a sign
function shown(value, places) {
    return (value < 0.5 / 10 ^ places && value > -0.5 / 10 ^ places) ? 0 : value
}

# power_mw ROW: both supplies' power in one cycle
function power_mw(row) {
    return -(current[row, "vdd25"] * vdd25 + current[row, "vdd"] * vdd) * 1e3
}

$1 == "supplies" {
    if (NF != 3 || !number($2) || !number($3) || $2 <= 0 || $3 <= 0)
        fail("bad supplies line: " $0)
    vdd25 = $2
    vdd = $3
    next
}

$1 == "columns" {
    for (i = 2; i <= NF; i++)
        column[i] = $i
    columns = NF
    next
}

$1 == "cycle" {
    if (columns == 0)
        fail("a cycle line before the columns line")
    if (NF != columns)
        fail("cycle line with " NF " fields, " columns " expected: " $0)
    rows++
    for (i = 2; i <= NF; i++) {
        if (!number($i))
            fail("not a number in a cycle line: " $i)
        if (column[i] ~ /^(vdd25|vdd|v25_|v12_)/ && ($i >= 1 || $i <= -1))
            fail("no average of " column[i] " in cycle " $2)
        current[rows, column[i]] = $i
    }
    next
}

END {
    if (failed)
        exit 1
    if (vdd25 == "")
        fail("no supplies line")
    if (rows == 0)
        fail("no cycle line")
    if (average < 1 || rows < average + 1)
        fail(rows " cycles, " average + 1 " needed to average " average " and check the one before")
    for (i = 2; i <= columns; i++)
        if (column[i] == "vdd25") have25 = 1; else if (column[i] == "vdd") have12 = 1
    if (!have25 || !have12)
        fail("no supply current column")

    first = rows - average + 1
    for (row = first; row <= rows; row++) {
        total += power_mw(row)
        ghz += current[row, "vco_hz"] / 1e9
        error = current[row, "edge_error"] * 1e12
        if (error < 0) error = -error
        if (error > worst_error) worst_error = error
        for (i = 2; i <= columns; i++)
            sum[column[i]] += current[row, column[i]]
    }
    total /= average
    for (row = first - 1; row <= rows; row++) {
        change = (power_mw(row) / total - 1) * 100
        if (change < 0) change = -change
        if (change > settled) settled = change
    }
    if (settled > settle)
        fail(sprintf("cycle power moves by %.3f%% from cycle %d on, more than %s%%", settled, first - 2, settle))

    # supplies
    printf "total_mw = %.3f\n", total
    printf "vdd25_ma = %.4f\n", -sum["vdd25"] / average * 1e3
    printf "vdd25_mw = %.3f\n", -sum["vdd25"] / average * vdd25 * 1e3
    printf "vdd_ma = %.4f\n", -sum["vdd"] / average * 1e3
    printf "vdd_mw = %.3f\n", -sum["vdd"] / average * vdd * 1e3

    # blocks, in the order of the columns
    for (i = 2; i <= columns; i++) {
        name = column[i]
        if (name !~ /^v(25|12)_/)
            continue
        block = substr(name, 5)
        level = (name ~ /^v25_/) ? vdd25 : vdd
        printf "%s_%s_ma = %.4f\n", block, (name ~ /^v25_/) ? "vdd25" : "vdd", shown(-sum[name] / average * 1e3, 4)
        if (!(block in block_mw))
            order[++blocks] = block
        block_mw[block] += -sum[name] / average * level * 1e3
        assigned += -sum[name] / average * level * 1e3
    }
    for (k = 1; k <= blocks; k++)
        printf "%s_mw = %.3f\n", order[k], shown(block_mw[order[k]], 3)
    printf "unassigned_mw = %.3f\n", shown(total - assigned, 3)

    # settling and frequency
    for (row = 1; row <= rows; row++)
        printf "cycle%d_mw = %.3f\n", row - 1, power_mw(row)
    printf "settle_pct = %.3f\n", settled
    printf "vco_ghz = %.5f\n", ghz / average
    printf "edge_error_ps = %.1f\n", worst_error
}
