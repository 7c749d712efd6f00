# Code assembly: copies compared while one was switching

## Symptom
The first unit-test sweeps flagged about 115 of 10972 samples as garbled in every case, and with a counter delay of 9.6 codes decoded 57 samples 12 codes off, with 8 backward steps per sweep.

## Cause
The assembly flagged any code in which q ran more than one count ahead of qn, but a copy that is switching can show any value while its bits change at different times (q2 half a code after q1 and q0), so the check fired on transient codes of the copy that was not used. Separately, the halves were told apart by the copies for up to 2 codes before each d2 change, but with 9.6 codes of counter delay and the q2 skew, qn2 changes 22.1 codes after the counting edge, inside that window.

## Fix
The copies are compared only where both are steady: within 3 codes after a d2 change and 1 code before it. The consistency check for garbled codes applies in the same window. Counter delays from 3 to 11 codes, skew included, are accepted. tests/code (make test-code) now passes every case with no garbled code, no wrong phase and no step over one code.

The comparison of the copies has since been removed. The assembly now chooses one copy by the position already resolved and compares none (see the note Code assembly: fine to coarse, and the d1 margin).
