# lavender-quad

A trimmed 1.000 MHz quadrature sine source, a hard macro on IHP SG13G2 (sg13_hv devices, VDD 3.0 to
3.6 V, -40 to 85 C), for a microcontroller's impedance and capacitive-sensing front end. One
multiple-output current-controlled current differencing transconductance amplifier (MO-CCCDTA) with
two grounded cap_cmim capacitors and one grounded rppd resistor R1 oscillates at
w^2 = N2*gm2/(R1*C1*C2); it gives two current outputs 90 degrees apart (Io2 leads Io1), each into
2 kohm returned to 1.65 V. A 7-bit trim of gm2, found by a successive approximation in SystemVerilog,
sets the frequency to 1.000 MHz.

This is the first cut: every block as sg13_hv transistors, working at the typical corner, with a bench
for each transistor row of the specification. The drawn core, the frequency model, the logic's
hardening and the datasheet come later (see the pending list, `signoff/pending`).

## Block diagram

```
 VDD --[lq_bias: quiet rail VDDA (rppd ~2 kohm, 44 pF), beta multiplier on rppd Rb, start-up,
        EN level shift]--> VDDA, IB_*, VCP, VCN, VREF2 (4 pF)
                    +gm1*vz1 (XP)   +--------+  z1 = +iz        Z1: C1 || R1 to VSS, kick switch
        +------------------------->| P      |-------------------o---> lq_ota1 (Z1 vs VREF1)
        |           -gm1*vz1 (XN)  | lq_cdu |  z2 = +iz        Z2: C2 (+RS2) to VSS, kick switch
        |  +---------------------->| N      |-------------------o---> lq_ota2 (Z2 vs VREF2)
        |  |                       +--------+ lq_zstage (z1, z2, I_R, replica -> VREF1)   |
        +--+--- lq_ota1 (PMOS pair, weak inversion)        lq_ota2: -gm2*vz2 into Z1 ------+
                                                           tail = 2*Iu*(10 + code + 1/2 - SRCH/2)
   lq_outmirror #1 <- GPO/GNO (+gm2*vz2 lines of lq_ota2): IO1 = -2*k*gm2*vz2
   lq_outmirror #2 <- GPZ/GNZ (the CDU lines, shared with z2): IO2 = -4*k*iz      (k = 5)
   lq_squarer <- Z1 vs its own mean (a slow loop inside holds the reference there): SQ (VDDD)
              -> lq_trim_sar (20 MHz) -> TRIM[6:0], SRCH -> lq_ota2
```

Ports of `lavender_quad`: VDD VSS VDDD EN TRIM[6:0] SRCH IO1 IO2 SQ (EN, TRIM, SRCH, SQ are 1.2 V logic).
Supplies: VDD 3.0 to 3.6 V (the specification's range); VDDD, the 1.2 V domain of the logic ports and of
the trim DAC's switches, 1.08 to 1.32 V (the corners take 1.08 V at ss and 1.32 V at ff). The pushing
row binds on both: the psr bench moves VDD (3.0 to 3.6 V, VDDD 1.2 V), the psr_vddd bench moves VDDD
(1.08 to 1.32 V, VDD 3.3 V); their figures are in the table below.
Leaves are xschem schematics (`xschem/`), assemblies hand-written SPICE (`spice/`), the trim search
SystemVerilog (`rtl/`), the measurement Python (`lavender_quad/`, numpy only), the benches plain
ngspice decks and two command benches (`benches/`).

## Results

All figures below come from the CI run of commit fb4cca6 (`.ci/run` on a clean clone, 2026-12-26,
65.7 minutes on 8 cores). Its verdict was `SIGNOFF OPEN`: every failure is on the pending list. Every
figure is from the schematics' netlists; there is no extracted layout yet.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| f_trimmed (25 C, 3.3 V) | 0.99 to 1.01 MHz | 0.9979 (code 62) | 0.9975 (code 97) | 1.0018 (code 37) | met |
| trim_span_down | >= 30 % | 62.5 | 62.8 | 62.2 | met |
| trim_span_up | >= 30 % | 31.6 | 32.1 | 30.9 | met |
| trim_monotonic | 0 reversals | 0 | 0 | 0 | met |
| f_drift, worst of -40/85 C x 3.0/3.6 V | <= 4 % | 2.49 (-40 C, 3.6 V) | 1.80 (85 C, 3.0 V) | 3.41 (-40 C, 3.6 V) | met |
| phase | 88.5 to 91.5 deg | 89.86 | 89.76 | 90.04 | met |
| phase_mismatch (20 samples, tt) | 88.5 to 91.5 deg | 15 samples 89.33 to 90.23; 5 did not oscillate | | | pending |
| thd_io1 | <= 3 % | 0.59 | 0.46 | 0.77 | met |
| amp_io1 | >= 5 uA | 16.3 | 10.4 | 24.0 | met |
| pushing (VDD 3.0 to 3.6 V) | <= 0.5 %/V | 0.428 | | | met |
| pushing_vddd (own row: VDDD 1.08 to 1.32 V) | <= 0.5 %/V | 0.0004 | | | met |
| ripple_spur (code 68) | <= -40 dBc | -68.3 | | | met |
| startup | <= 60 us | 4.8 | 6.7 | 3.0 | met |
| supply_current | <= 120 uA | 101.5 | | | met |
| model_frequency | <= 2 % | not built | | | pending |
| phase_noise_10k (stretch) | <= -95 dBc/Hz | not built | | | pending |
| f_sigma_untrimmed (stretch) | <= 0.03 | no value: 5 samples did not oscillate | | | pending |
| phase_trimmed (own row) | 88.5 to 91.5 deg | 89.88 | 89.48 | 90.34 | met |
| thd_io1_trimmed (own row) | <= 3 % | 0.58 | 0.77 | 0.42 | met |
| amp_io1_trimmed (own row) | >= 5 uA | 16.1 | 17.3 | 14.3 | met |
| sq_edges (own row: SQ's rising edges a period, code 64) | 0.95 to 1.05 | 1 | 1 | 1 | met |
| sq_edges_mismatch (own row, 20 samples) | 0.95 to 1.05 | 1 in each of the 15 that oscillate; 5 give no period | | | pending |
| squarer_threshold (own row, block run) | <= 6 mV | 1 | 1 | 1 | met |
| squarer_threshold_mismatch (200 samples) | <= 6 mV | 0 to 6 (sigma 1.36) | | | met |
| squarer_follows (Z1's mean on VREF1 and 85 mV off it) | 0.95 to 1.05 | 1 | 1 | 1 | met (200 samples: 1 in each) |
| squarer_flat (Z1 still) | 0 edges | 0 | 0 | 0 | met (200 samples: 0 in each) |
| loop_gain_as_built (stretch, R6) | 1.08 to 1.16 | 1.108 | 1.085 | 1.133 | met |
| quadrature_small_signal (stretch, R5) | 89.25 to 90.75 deg | 90.22 | 90.04 | 90.44 | met |

The phase, THD, amplitude and supply current rows are at code 64; the frequency at code 64 is
1.0105 MHz at tt, and the trim covers the process spread with 62 % down and 31 % up. The pushing row
binds on both supplies: VDD moves f by 0.428 %/V and VDDD by 0.0004 %/V. SQ loads one sg13g2_buf_1
input in every whole-circuit run. The squarer decides against Z1's own mean (block run: it follows Z1's
smallest swing, 18.8 mV where Io1 is at 5 uA, with Z1's mean 85 mV off VREF1, 4 sigma of Z1's DC offset
under mismatch); its load on Z1 at 1 MHz is 0.008 uS and 14 fF. The review table (docs, 'review table')
and the failure log (docs, 'design failures') explain each open item.

## Setting up and running

The project needs these tools on PATH: ngspice 45 (with XSPICE d_cosim and its Icarus bridge), xschem,
Icarus Verilog, Python 3 with numpy, GNU make, and **signoff**, the project's sign-off tool, which runs
the benches at every corner and judges them against the specification's locked limits. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.
The kit is IHP SG13G2 under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).

    make osc CORNER=tt TEMP=25 CODE=64    # the whole circuit: f, phase, THD, amplitudes, supply current,
                                          # SQ's edges a period, Z1's DC level and swing
    make test                             # the measurement's tests and the logic test

`make trim CORNER=ff` runs the production search on the whole circuit and prints the code to fuse and
its frequency; `make signoff` runs the whole sign-off; `.ci/run` is the CI (it runs `make test` and the
whole sign-off, and prints the pending list).
