Design review: second review of the plan
========================================

Cases from the second review of the plan of record (issue 4) that held for the plan, in short. The
project's review table (docs, 'review table') lists the run that shows each and its state.

1. Mismatch and the loop gain
-----------------------------
The loop gain 2*gm1*R1 passes through the bias block's copies, lq_ota1's tail and the CDU and z-stage
copies, and no budget bounds their mismatch. With copy devices small enough for the lags the plan
allows, the copies mismatch by tens of percent, and at tt 7 of 20 mismatch samples did not oscillate (the CI run).
Still open: a mismatch budget of the loop gain (or an amplitude loop) is the next issue's work.

2. Phase only at code 64
------------------------
The output cell's x k node lag followed its line's bias, which for Io1 follows lq_ota2's tail and so the
trim code, while Io2's follows the fixed CDU bias: the two outputs matched only at one code. The output
cell now forms the line difference first and runs its x k stage on its own fixed bias, the same in both
cells; the trim bench measures phase, THD and amplitude at the fused code against the same limits.

3. The ripple line on a harmonic
--------------------------------
At 1.000 MHz the 24 MHz ripple line and its mixing products sit on the carrier's harmonics and would be
discarded as harmonics. The measurement always scores the 24 MHz line as a spur and fails when it falls
inside a harmonic's main lobe; the ripple bench runs at code 68, near 1.03 MHz at the typical corner.

4. The third harmonic and the zero crossings
--------------------------------------------
lq_ota1's compression puts a quadrature third harmonic into the waveforms, which moves the zero
crossings that the specification's phase is read from (88.65 deg for ideal blocks at the plan's sizes).
w*C1*R1 is now 2.0 instead of 0.70, with gm2 = 8*gm1 to keep lq_ota2 linear: 89.6 deg for ideal blocks,
90.06 deg for the transistors at tt (the CI run).
