# Replica loop rang after start-up

## Symptom
Two transients at the same band and almost the same tail current (band 7 at 0.60 and 0.5976 V, fast corner) gave frequencies 0.3 % apart, which the VCO bench read as a 2.8 % band step. Single periods varied by up to 3 % at 3 ns and still by 0.2 % at 8 ns.

## Cause
The replica loop was under-damped once its amplifier tail followed ibias at 50 uA: vg rang at about 350 MHz after the ring started and decayed with a time constant near 3 ns.

## Fix
A 610 Ohm rppd in series with the 1.35 pF loop capacitor puts a zero at 190 MHz. The ring's frequency is then within 0.03 % of its final value 6 ns after start, and the VCO bench measures between 6 and 8.5 ns.
