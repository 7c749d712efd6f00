* ==============================================================================
* outbuf.sp    Behavioural stand-in of the output buffer
* ==============================================================================
.subckt outbuf inp inn outp outn ibias vdd25 vss
rbias ibias vss 10k
bp outp vss v = v(inp)
bn outn vss v = v(inn)
.ends outbuf
