# lavender-quad: review table

The design review of the plan (findings R1 to R8, in the design review of the plan of record) and the
second review of the plan (cases 1 to 4, issue 4): each finding, the test or run that shows it, and its
state. "CI run" is the whole sign-off run of `.ci/run` on a clean clone (its figures are in the README's
table of results); "tt run" is `signoff sim signoff/lavender_quad.toml BENCH --corner tt`, made while
designing.

| id | finding | test or run that shows it | state |
|---|---|---|---|
| R1 | Io1 must come from lq_ota2's +gm2*vz2 lines | osc bench, CI run of fb4cca6: phase_deg 89.86 at tt, 89.76 at ss, 90.04 at ff; the measurement's swapped-I/Q test reads -90.000001 | shown: Io1's cell hangs on GPO/GNO; both output cells invert, so the pair keeps Io2 leading by +90 deg |
| R2 | the running frequency is the steady-state law, not w0 | CI run at tt: loopgain bench f0 1.0588 MHz small-signal at gm1r1_as_built 1.084; osc bench 0.9989 MHz at code 64; f0/sqrt(2*gm1*R1) = 1.017 MHz, within 1.8 % of the running frequency, while w0 itself is 6.0 % high | shown with the small-signal w0 measured on the transistors; the law with the drawn C1 and C2 alone (gm2 66.9 uS from the trim bench, R1 73.6 kohm, C1 4.24 pF, C2 4.50 pF) gives 1.10 MHz, 10 % high: about 0.4 pF of block capacitance sits on Z1 and 0.6 pF on Z2; the model (a later issue) must take the node capacitances from block runs |
| R3 | the search rounds: half-unit leg off during the search | logic test (make test): c_star = x.2 and x.8 return round(c_star) in 73 of 84 cases; 11 listed misses, all one code low at x.8 from 64.8 up, by one clock count of quantisation; trim bench, CI run of fb4cca6: 0.9979, 0.9975 and 1.0018 MHz at the fused codes 62, 97 and 37 (tt, ss, ff) | shown; the listed misses stay in the test (failure log F11) |
| R4 | Io1 >= 8.5 uA at tt and >= 6 uA at ss | osc bench, CI run of fb4cca6: 16.3 uA at tt, 10.4 uA at ss, 24.0 uA at ff | met (failure log F8: k = 5) |
| R5 | lq_ota2's lag is not cancelled in the phase | ota2lag bench (tt run): 1.77 deg at 1 MHz and 2.19 deg at 1.24 MHz from lq_ota2's input to Io1 (with the output cell, ~0.4 deg of it); loopgain bench, CI run: small-signal quadrature 90.23, 90.06 and 90.46 deg (tt, ss, ff); osc bench: 90.18 deg at ff | met: RS2 in series with C2 leads by ~1.4 deg (failure log F5) |
| R6 | 2*gm1*R1 = 1.12 +- 0.04 counting every conductance on Z1 | loopgain bench, CI run of fb4cca6 (stretch row loop_gain_as_built): 1.108 at tt, 1.085 at ss, 1.133 at ff; THD of Io1 0.46 to 0.77 % at the three corners (osc bench) | met; the as-built figure counts the z2 and lq_ota2 lags too (they act at Z1 as conductance, failure log F4); since issue 12 the squarer has no latch on Z1 (F16) |
| R7 | 24 MHz ripple through the gate lines | ripple bench, CI run: spur -68.3 dBc, the 24 MHz line itself -71.8 dBc, at code 68 (f 1.024 MHz) | met |
| R8 | zero-crossing phase under DC offset and even harmonics | measurement tests (make test): 5 % DC on Io2 reads 90.000001 deg; 2 % second harmonic on Io1 reads 90.000042 to 90.021590 deg over four phases of the harmonic | met |
| case 1 | mismatch can take 2*gm1*R1 below 1 | osc bench under mismatch, CI run of fb4cca6: 5 of 20 samples at tt did not oscillate (7 in the CI run of 37f2d8d) | still open (listed): failure log F9; the phase_mismatch row is pending |
| case 2 | phase is checked only at code 64 while the output paths match only there | trim bench: phase, THD and amplitude at the fused code, with the project's own rows phase_trimmed, thd_io1_trimmed, amp_io1_trimmed (CI run: 89.65 to 90.53 deg, 0.39 to 0.68 %, 13.9 to 16.5 uA over tt, ss, ff) | fixed: the output cell's x k stage runs on its own fixed bias (both cells alike, whatever the code); the trim bench checks the fused code at every corner |
| case 3 | the 24 MHz ripple line falls on the 24th harmonic at 1.000 MHz | measurement tests: a -45 dBc line at 24 MHz with f = 1.02 MHz reads -45.26 dBc; f = 1.000 MHz fails with 'ripple line overlaps harmonic 24'; ripple bench at code 68 (f 1.024 MHz at tt, CI run) | fixed |
| case 4 | the third harmonic shifts the zero crossings by about 1.2 deg | behavioural model (failure log F1): 88.65 deg at the plan's sizes, 89.59 deg at w*C1*R1 = 2.0 and gm2 = 8*gm1; osc bench, CI run: 90.06 deg at tt | fixed: w*C1*R1 = 2.0 |
| issue 12 | SQ stuck where Z1's mean sat off VREF1 | squarer bench, CI run of fb4cca6: 200 samples, threshold at most 6 mV, SQ once a period with Z1's mean 85 mV off VREF1 | fixed: lq_squarer decides against Z1's own mean (F16) |
| issue 13 | the frequency followed VDDD: 2.14 %/V | psr_vddd bench (CI run of fb4cca6): 0.000356 %/V against 0.5 | fixed: every DAC switch sized to its units, the reference diodes on a switch of their own (F18) |
