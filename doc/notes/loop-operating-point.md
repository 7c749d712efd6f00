# Closed loop found no operating point

## Symptom
With every block on transistors, the loop deck stopped before its first time step at tt: dynamic and true gmin stepping, source stepping and the transient operating point all failed, mostly with "trouble with xpll.xring.xqbo" or with a sampler latch, and VBIC reported a NaN temperature. Holding vctrl with an ideal source, different gmin and iteration options, `optran` with steps from 1 to 100 ps, and removing the sampler or the dividers one at a time each failed as well (loop deck at band 12, tt).

## Cause
The ring, div2 and div2s (with its ac-coupled clocks) have no stable dc point, and the idle sampler's followers floated (see sampler-idle-follower.md). A transient from all-zero nodes with full supplies fails at its first point, where the npn13G2 junction and self-heating equations see the whole supply at once.

## Fix
The loop bench does not look for an operating point. Its run starts from power-up: both supplies ramp from zero in 1 ns (`uic`), vmid, vctrl and the C1 node are preset to half the supply (with the inner nodes of their cap_cmim), hold keeps vctrl at vmid, and the counter is held in reset. Every power-up run made so far went through without a convergence failure.

The ring needs about 90 ns from power-up to come within a few percent of the frequency of its operating point (band 3 at tt fell from 9.0 GHz at 10 ns to 4.2 GHz at 30 ns and 3.34 GHz at 50 ns, against 2.94 GHz from the operating point), because the bias core and the replica loop creep to their final values. The bench therefore releases hold and the counter at 90 ns, which costs about 9 minutes of CPU before the loop starts.
