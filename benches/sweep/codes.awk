# ==============================================================================
# codes.awk    Sampled code words read from the sweep's waveform table
# ==============================================================================
# Input: the wrdata table of the sweep deck, one header line, then time and
# code_r10..code_r0, code_f10..code_f0 in volts. Variables: first, tref (s),
# cycles, skip, read1, read2 (s after the edge), vdd, rise_out, fall_out.
# Each word is read twice after its own edge. A bit counts only if it lies
# below 0.3 vdd or above 0.7 vdd at both reads and gives the same value at
# both; a word with any other bit is left out and reported on stdout. Kept words
# go to rise_out and fall_out as "CODE EDGE_PS". Malformed input is fatal.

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
    if ($1 != "time" || NF != 23) fail("header is not time and 22 code bits: '" $0 "'")
    next
}

{
    if (NF != 23) fail("line " NR ": " NF " fields, 23 expected")
    t = number($1)
    for (c = 2; c <= 23; c++) value[c] = number($c)
    while (next_read <= reads && read_time[next_read] <= t) {
        if (NR == 2) fail("first read before the first sample")
        w = (read_time[next_read] - last_t) / (t - last_t)
        take(next_read, w)
        next_read++
    }
    last_t = t
    for (c = 2; c <= 23; c++) last[c] = value[c]
}

# word of one read: offset 0 for the rising bus, 11 for the falling one
function take(n, w,    offset, c, v, bits, doubt) {
    offset = read_which[n] == "r" ? 0 : 11
    bits = ""
    doubt = ""
    for (c = 2 + offset; c < 13 + offset; c++) {
        v = last[c] + w * (value[c] - last[c])
        bits = bits (v > vdd / 2 ? "1" : "0")
        doubt = doubt (v > low && v < high ? "?" : ".")
    }
    if (read_pass[n] == 1) {
        held_bits = bits
        held_doubt = doubt
        return
    }
    words++
    edge_ps = sprintf("%.1f", read_edge[n] * 1e12)
    if (bits != held_bits || (held_doubt doubt) ~ /\?/) {
        print "unsettled " read_which[n] " " read_cycle[n] " " edge_ps " " held_bits " " bits " " held_doubt doubt
        unsettled[read_which[n]]++
    } else if (read_which[n] == "r") {
        print bits " " edge_ps > rise_out
    } else {
        print bits " " edge_ps > fall_out
    }
}

END {
    if (failed) exit 1
    if (next_read <= reads) fail("table ends before read " next_read " of " reads)
    if (words != 2 * (cycles - skip)) fail("read " words " words, expected " 2 * (cycles - skip))
    printf "unsettled_rise = %d\n", unsettled["r"]
    printf "unsettled_fall = %d\n", unsettled["f"]
}
