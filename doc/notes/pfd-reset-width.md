# Pfd: overlap pulse longer than planned

The up and dn pulses in lock were planned at 100 to 150 ps. benches/pfd.sp at tt (schematic, loaded by the pump) gives 477 ps (up) and 456 ps (dn) with ref and fb aligned, and a reset pulse of 406 ps.

The reset path runs through the a21oi gate (about 130 ps from the later rising output to reset_b falling) and then through five stages inside sg13g2_dfrbp_1 from RESET_B to Q (about 0.3 ns with the pump's switch gates on Q). Without the pump load the overlap is still about 360 ps, so the kit flip-flop alone sets a width well above the plan, and no delay cell was added.

With the switch drivers added against the lock offset (pump-lock-offset.md), the same bench gives 446 ps (up), 444 ps (dn) and a reset pulse of 396 ps at tt (schematic).

A shorter overlap would need the outputs gated by reset_b, which was left out while the pfd was held to 80 transistors (two flip-flops, a tie cell and the reset gate came to 78). The clock buffers and switch drivers added since bring it to 102. The longer overlap has no dead zone and leaves the pump fully switched. It does raise the share of each cycle in which pump noise reaches vctrl, which the jitter estimate must use.
