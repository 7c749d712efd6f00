# Output buffer loaded the ring with 14 fF

## Symptom
The buffer's first stage, an Nx=1 pair at 0.5 mA with 855 Ohm loads, presented 13.6 fF per side at 3.2 GHz (benches/outbuf.sp, ac at the ring's common mode, tt).

## Cause
Its gain of about 8 multiplied the base-collector capacitance of the input pair.

## Fix
The first stage's loads went to 393 Ohm (0.2 V swing, gain 4), which the second stage still switches fully. The input capacitance fell to 10.6 fF with the output swing unchanged at 0.41 V per side.
