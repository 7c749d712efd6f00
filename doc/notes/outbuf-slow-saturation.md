# Output pair near saturation at the slow corner

## Symptom
At the slow corner (2.375 V, 125 C) the output swing grew to 0.511 V per side and left xq3 and xq4 0.29 V of Vce at their lowest, against 0.40 V at tt. The figures come from the outbuf bench on the schematic (`signoff sim signoff/pewter.toml outbuf --corner slow`), with the bias block feeding the buffer's pin.

## Cause
Both tails were mirrors of ibias, which follows the beta multiplier and runs high at the slow corner, while Vbe is lowest at 125 C. The output pair's Vce is its Vbe less the output swing, so the margin shrank from both sides.

## Fix
The output tail is now a mirror of a 150 uA reference set by vdd25 - Vbe across rppd, so the swing follows the ratio of two rppd resistors. A first try with a 44 uA reference and a mirror ratio of 30 gave 0.387 V at slow against 0.417 V at tt. The HBT's current gain falls from about 1600 at tt to about 590 at slow (an Nx=10 device at 0.1 uA of base current, kit models), so part of that loss was base current drawn from the small reference. The reference now runs at a tenth of the tail. The output swing was set to 0.4 V (270 Ohm at 1.5 mA). The input stage stays on ibias, because its swing sets no Vce of the output pair, but its loads went from 393 to 332 Ohm: the smaller output swing loads the first stage less, which raised its gain at 3.2 GHz and with it the load on the ring.

The table below compares the two circuits in the same bench (schematic, 50 fF per side).

| Corner | Swing before | Swing after | Vce of xq3 before | Vce of xq3 after | Input capacitance before | Input capacitance after | Supply after |
|---|---|---|---|---|---|---|---|
| tt | 0.466 V | 0.414 V | 0.403 V | 0.454 V | 10.60 fF | 10.16 fF | 2.17 mA |
| slow | 0.511 V | 0.393 V | 0.291 V | 0.399 V | 11.03 fF | 10.98 fF | 1.98 mA |
| fast | 0.444 V | 0.440 V | 0.468 V | 0.477 V | 10.45 fF | 9.80 fF | 2.46 mA |

The ring's frequency barely moved. In ring runs of the VCO bench (`benches/vco/run C --bands B --vctrl V`) band 8 at 0.60 V went from 3.1906 to 3.1911 GHz at tt, band 21 at 0.57 V from 3.2160 to 3.2128 GHz at slow, and band 1 at 0.63 V from 3.2259 to 3.2278 GHz at fast.

The VCO bench's rows hold with the new buffer (`signoff sim signoff/pewter.toml vco --corner C`, schematic). It gives 2.472, 2.249 and 2.748 GHz for the lowest band, 8.146, 6.966 and 10.160 GHz for the highest, a fine range of 7.65, 6.012 and 6.905 % and a widest band step of 1.918, 1.569 and 2.359 % at tt, slow and fast.

The loop bench's rows hold as well (`benches/loop/run C`, schematic, both buffers run in the same bench). The phase error over the last ten cycles is 44.7 ps at tt and 49.7 ps at slow, against 42.2 and 49.5 ps with the old buffer, and the count is 32.0067 and 31.9995 against 32.0069 and 31.9985. The settled offset moved from -11.7 to -14.6 ps at tt and from -44.3 to -46.7 ps at slow, and the cause of that shift was not found. It is not the input stage's loads: with them back at 393 Ohm the tt run gives -15.0 ps and 44.9 ps. The loop bench was not run at fast with the new buffer.
