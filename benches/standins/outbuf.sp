* ==============================================================================
* outbuf.sp    Behavioural stand-in of the output buffer
* ==============================================================================
.subckt outbuf inp inn outp outn ibias vdd25 vss
rbias ibias vss 10k
* 6.4 fF per side, interpolated between runs with no load and with the
* buffer's small-signal 10.6 fF, gives the ring about the frequency it has
* with the transistor buffer.
cinp inp vss 6.4f
cinn inn vss 6.4f
bp outp vss v = v(inp)
bn outn vss v = v(inn)
.ends outbuf
