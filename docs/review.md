# lavender-quad: review table

The design review of the plan (findings R1 to R8, in the design review of the plan of record) and the
second review of the plan (cases 1 to 4, issue 4): each finding, the test or run that shows it, and its
state. "CI run" is the whole sign-off run of `.ci/run` on a clean clone (its figures are in the README's
table of results); "tt run" is `signoff sim signoff/lavender_quad.toml BENCH --corner tt`, made while
designing.

| id | finding | test or run that shows it | state |
|---|---|---|---|
| R1 | Io1 must come from lq_ota2's +gm2*vz2 lines | osc bench: phase_deg 89.88 at tt (tt run), at every corner in the CI run; the measurement's swapped-I/Q test reads -90.000001 | shown: Io1's cell hangs on GPO/GNO; both output cells invert, so the pair keeps Io2 leading by +90 deg |
| R2 | the running frequency is the steady-state law, not w0 | loopgain bench (tt run): f0 1.0575 MHz small-signal at gm1r1_as_built 1.107; osc bench (tt run): 0.997 MHz at code 64; f0/sqrt(2*gm1*R1) = 1.005 MHz, within 0.8 % of the running frequency, and w0 itself 6 % high | shown with the small-signal w0 measured on the transistors; the law with the drawn C1 and C2 alone (gm2 66.9 uS from the trim bench, R1 73.6 kohm, C1 4.24 pF, C2 4.50 pF) gives 1.10 MHz, 10 % high: about 0.4 pF of block capacitance sits on Z1 and 0.6 pF on Z2; the model (a later issue) must take the node capacitances from block runs |
| R3 | the search rounds: half-unit leg off during the search | logic test (make test): c_star = x.2 and x.8 return round(c_star) in 73 of 84 cases; 11 listed misses, all one code low at x.8 from 64.8 up, by one clock count of quantisation | shown; the listed misses stay in the test (failure log F11); the trim bench at each corner in the CI run |
| R4 | Io1 >= 8.5 uA at tt and >= 6 uA at ss | osc bench (tt runs): 16.0 uA at tt, 10.2 uA at ss, 23.6 uA at ff; every corner in the CI run | met (failure log F8: k = 5) |
| R5 | lq_ota2's lag is not cancelled in the phase | ota2lag bench (tt run): 1.77 deg at 1 MHz and 2.19 deg at 1.24 MHz from lq_ota2's input to Io1 (with the output cell, ~0.4 deg of it); loopgain bench: small-signal quadrature 90.24 deg at tt; osc bench: phase 90.05 deg at ff (tt run at ff) | met: RS2 in series with C2 leads by ~1.4 deg (failure log F5) |
| R6 | 2*gm1*R1 = 1.12 +- 0.04 counting every conductance on Z1 | loopgain bench: gm1r1_as_built 1.107 at tt (tt run), at every corner in the CI run; THD of Io1 0.45 to 0.75 % at the three corners (osc, tt runs) | met at tt; the as-built figure counts the z2 and lq_ota2 lags too (they act at Z1 as conductance, failure log F4) |
| R7 | 24 MHz ripple through the gate lines | ripple bench (tt run): spur -68.1 dBc, the 24 MHz line itself -69.4 dBc, at code 68 (f 1.03 MHz) | met |
| R8 | zero-crossing phase under DC offset and even harmonics | measurement tests (make test): 5 % DC on Io2 reads 90.000001 deg; 2 % second harmonic on Io1 reads 90.000042 to 90.021590 deg over four phases of the harmonic | met |
| case 1 | mismatch can take 2*gm1*R1 below 1 | osc bench under mismatch (20 samples at tt, first sign-off simulation): 8 samples did not oscillate | still open (listed): failure log F9; the phase_mismatch row is pending |
| case 2 | phase is checked only at code 64 while the output paths match only there | trim bench: phase, THD and amplitude at the fused code, with the project's own rows phase_trimmed, thd_io1_trimmed, amp_io1_trimmed (tt run: 89.87 deg, 0.58 %, 16.0 uA) | fixed: the output cell's x k stage runs on its own fixed bias (both cells alike, whatever the code); the trim bench checks the fused code at every corner |
| case 3 | the 24 MHz ripple line falls on the 24th harmonic at 1.000 MHz | measurement tests: a -45 dBc line at 24 MHz with f = 1.02 MHz reads -45.26 dBc; f = 1.000 MHz fails with 'ripple line overlaps harmonic 24'; ripple bench at code 68 (f 1.03 MHz at tt) | fixed |
| case 4 | the third harmonic shifts the zero crossings by about 1.2 deg | behavioural model (failure log F1): 88.65 deg at the plan's sizes, 89.59 deg at w*C1*R1 = 2.0 and gm2 = 8*gm1; osc bench: 89.88 deg at tt | fixed: w*C1*R1 = 2.0 |
