# ==============================================================================
# codes.awk    Sampled code words read from the sweep's waveform table
# ==============================================================================
# Input: the wrdata table of the sweep deck, one header line, then time and
# code_r12..code_r0, code_f12..code_f0 in volts. Variables: first, tref (s),
# cycles, skip, read1, read2 (s after the edge), vdd, rise_out, fall_out.
# Each word is read twice after its own edge. A bit that lies between 0.3 and
# 0.7 vdd at either read, or differs between the reads, is written as '?';
# whether the phase depends on it is for the decoder to say. Words go to
# rise_out and fall_out as "CODE EDGE_PS CYCLE". Malformed input is fatal.

function fail(message) {
    print "codes: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    if (text !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) fail("line " NR ": not a number: '" text "'")
    return text + 0
}

BEGIN {
    bits = 13
    fields = 2 * bits + 1
    if (first == "" || tref == "" || cycles == "" || skip == "" || read1 == "" || read2 == "" || vdd == "")
        fail("missing timing variable")
    if (rise_out == "" || fall_out == "")
        fail("missing output file")
    if (!(read1 < read2 && read2 < tref / 2 + read1))
        fail("reads must be ordered within each half period")

    # read instants in time order: both reads of the rising word, then of the falling one
    reads = 0
    for (k = skip; k < cycles; k++) {
        rise = first + k * tref
        fall = rise + tref / 2
        add(rise, "r", k, 1)
        add(rise, "r", k, 2)
        add(fall, "f", k, 1)
        add(fall, "f", k, 2)
    }
    next_read = 1
    low = 0.3 * vdd
    high = 0.7 * vdd
}

function add(edge, which, k, pass) {
    reads++
    read_edge[reads] = edge
    read_time[reads] = edge + (pass == 1 ? read1 : read2)
    read_which[reads] = which
    read_cycle[reads] = k
    read_pass[reads] = pass
}

NR == 1 {
    if ($1 != "time" || NF != fields) fail("header is not time and " 2 * bits " code bits: '" $0 "'")
    next
}

{
    if (NF != fields) fail("line " NR ": " NF " fields, " fields " expected")
    t = number($1)
    for (c = 2; c <= fields; c++) value[c] = number($c)
    while (next_read <= reads && read_time[next_read] <= t) {
        if (NR == 2) fail("first read before the first sample")
        w = (read_time[next_read] - last_t) / (t - last_t)
        take(next_read, w)
        next_read++
    }
    last_t = t
    for (c = 2; c <= fields; c++) last[c] = value[c]
}

# word of one read: offset 0 for the rising bus, 13 for the falling one
function take(n, w,    offset, c, v, word, i, a, b) {
    offset = read_which[n] == "r" ? 0 : bits
    word = ""
    for (c = 2 + offset; c < 2 + bits + offset; c++) {
        v = last[c] + w * (value[c] - last[c])
        word = word (v > low && v < high ? "?" : (v > vdd / 2 ? "1" : "0"))
    }
    if (read_pass[n] == 1) {
        held = word
        return
    }
    merged = ""
    for (i = 1; i <= bits; i++) {
        a = substr(held, i, 1)
        b = substr(word, i, 1)
        merged = merged (a == b ? a : "?")
    }
    words++
    if (merged ~ /\?/) doubtful[read_which[n]]++
    line = merged " " sprintf("%.1f", read_edge[n] * 1e12) " " read_cycle[n]
    if (read_which[n] == "r") print line > rise_out
    else print line > fall_out
}

END {
    if (failed) exit 1
    if (next_read <= reads) fail("table ends before read " next_read " of " reads)
    if (words != 2 * (cycles - skip)) fail("read " words " words, expected " 2 * (cycles - skip))
    printf "doubtful_rise = %d\n", doubtful["r"]
    printf "doubtful_fall = %d\n", doubtful["f"]
}
