# lavender-quad: design failures

One entry a failure: what failed (figure, corner), its cause, the fix, and the run that showed it.
"Draft runs" are transients and AC runs of the SPICE drafts of the leaves made while sizing them,
before the leaves were drawn in xschem; they are not in the repository. Every later run named here is
a bench of `signoff/lavender_quad.toml` run with `signoff sim ... --corner tt` unless it says otherwise.

## F1. The zero crossings read the quadrature 1.35 deg low (review case 4)
- What: with the plan's sizes (2*gm1*R1 = 1.12, w*C1*R1 = 0.70) ideal blocks read phase 88.65 deg from
  zero crossings although the fundamentals are 90.00 deg apart; 88.31 deg at 2*gm1*R1 = 1.16.
- Cause: lq_ota1's tanh compression puts third-harmonic content with a quadrature part into iz, which
  moves the zero crossings of Io2 and Io1; averaging rising and falling crossings does not cancel it.
- Fix: w*C1*R1 = 2.0 (C1 = 4.24 pF, R1 = 73.6 kohm) and gm2 = 8*gm1, which keeps vz2 near 20 mV
  (lq_ota2 linear). The same ideal model then reads 89.59 deg at 2*gm1*R1 = 1.10.
- Run: a behavioural model (tanh transconductors, fourth-order Runge-Kutta) swept over 2*gm1*R1,
  w*C1*R1 and gm2/gm1. At tt the transistor circuit reads 89.88 deg (osc bench).

## F2. The I_R mirror lost 16 % and put 6 uA of DC on Io1
- What: Io1 carried a 5.8 uA DC offset at tt (draft run).
- Cause: I_R's 4x mirror had a cascode of twice, not four times, the width of its reference's cascode,
  so the mirror device went into its linear region. Z1 was short of 0.7 uA, which lq_ota2 supplied by
  an offset of vz2; Io1 is a 2*k copy of that current.
- Fix: every cascode at the density of its reference side (I_R's cascode is 4 x 4u/1u).
- Run: a DC run of the drafts at code 64 with Z1 held at VREF1 (the op bench now does the same).

## F3. VREF2 and VREF1 followed the signal: loop gain 1.8, 108 deg
- What: with the real bias block the loop gain read 1.82 and the small-signal quadrature 108 deg at
  tt, against 1.22 and 91.7 deg with ideal references. The transient oscillated at 0.68 MHz with 10 %
  THD.
- Cause: VREF2 comes from a diode at 0.6 uA (tens of kohm). lq_ota2's common source, through the pair's
  gate capacitance, dragged it along with vz2. VREF1 (300 kohm of R1REF) did the same with lq_ota1.
- Fix: about 4 pF on VREF2 and 2 pF on VREF1, both PMOS capacitors in accumulation with the well on
  VSS, so no supply ripple reaches the references through them.
- Run: an AC draft run of the admittance at Z1 (the loopgain bench now does the same).

## F4. The CDU's lag raised the loop gain with the trim code; code 0 did not oscillate
- What: with 2u/1u and 4u/1u line devices, the CDU and z2 path lagged 3.9 deg at 1 MHz. The loop gain
  read 1.00 at code 0, 1.08 at code 64 and 1.14 at code 127; at code 0 the oscillation died.
- Cause: a lag in the z2 path acts at Z1 as a negative conductance w*C1*sin(lag). With w*C1*R1 = 2 it
  adds 2*sin(lag) to the loop gain, growing as w squared over the trim range.
- Fix: line devices 1u/0.5u (NMOS) and 2u/0.5u (PMOS), and lq_ota1's pair 24u/0.5u. The CDU and z2
  lag is now 1.3 deg, and the loop gain 1.10 to 1.13 from code 0 to 127 (draft runs).
- Run: AC draft runs of the CDU's and lq_ota2's lags and of the admittance at Z1 at codes 0, 64 and 127.
- Left open: the small line devices mismatch by tens of percent (F9).

## F5. lq_ota2's lag tipped the quadrature to 91.8 deg
- What: the small-signal quadrature read 91.8 deg at tt with ideal bias (draft run).
- Cause: Io1 is lq_ota2's copy of vz2 through two line poles; nothing in the Io2 path matches that lag
  (design review R5).
- Fix: RS2, an rppd of ~0.85 kohm in series with C2. It gives vz2 a lead of atan(w*C2*RS2), about
  1.4 deg, which offsets lq_ota2's lag in the phase and in the loop gain.
- Run: the loopgain bench reads phase_ss_deg 90.24 at tt, and the osc bench 89.88 deg from zero
  crossings. The ota2lag bench reads 1.77 deg of lag at 1 MHz (lq_ota2 with output cell #1).

## F6. The beta multiplier never started, then latched in a high state
- What: with cascode lines made from its own currents, lq_bias stayed at zero current, with VCP at
  VDDA and the PMOS cascodes off. A first start-up that also pulled VCP down latched on: the bias ran
  at about 6 times its current (draft runs of lq_bias alone).
- Cause: a self-biased cascode deadlocks. The first start-up's pull-up had its gate on VCP, so pulling
  VCP down kept the start-up on.
- Fix: while SU is high, the start-up pulls both PG and VCP down. SU's pull-up is two 0.5u/40u PMOS in
  series with their gates on VSS (~0.2 uA), and four unit sinks pull SU low once Iref flows.
- Run: a transient of lq_bias from EN rising. The circuit now starts in every run of the benches.

## F7. The trim span reached only +25 %
- What: f(127)/f(64) - 1 = 25 % at tt, with K0 = 14 and a 128u/1u pair in lq_ota2 (draft run).
- Cause: at the high codes the pair left weak inversion, so gm2 grew more slowly than the tail.
- Fix: K0 = 10 and a 256u/1u pair. The draft run gave +32 % and -62 %; the trim bench gives the
  figures at each corner.

## F8. Io1 was 5.6 uA at ss, -40 C
- What: amp_io1 5.61 uA at ss with k = 4, against R4's budget of at least 6 uA (draft run).
- Cause: vz1 scales with n*UT, so it is lowest cold.
- Fix: k = 5 in lq_outmirror, with its Ib (2.8 uA at tt) above the largest D. The osc bench now reads
  10.2 uA at ss, 16.0 uA at tt and 23.6 uA at ff.

## F9. Under mismatch, some samples do not oscillate (review case 1): open
- What: in the osc bench's 20 mismatch samples at tt, 8 samples did not oscillate in the first sign-off
  simulation (Rb = 272u), and 7 in the CI run of commit 37f2d8d. The 13 that ran read phase 89.44 to
  90.33 deg, but ran at up to 28.5 uA with THD up to 12.9 %.
- Cause: the loop gain 2*gm1*R1 passes through the CDU and z-stage copies. Their 1u/0.5u devices in
  weak inversion mismatch by about 20 % in copy gain (sigma of gm/Id times dVT, with
  A_VT = 7 mV*um for the hv NMOS). Larger devices bring back F4's lag.
- Fix: not made. It needs a mismatch budget of the loop gain (review case 1), and probably an amplitude
  loop that sets lq_ota1's tail. It stays on the pending list with the phase_mismatch row.

## F10. The trim search's deck stalled at its operating point
- What: the search deck stopped with 'too many analog/event-driven solution alternations' before
  t = 0 (trim bench).
- Cause: with EN low the circuit's nodes are high impedance, SQ among them, and the operating point
  alternated between the analog solution and the event solution without end.
- Fix: the search deck starts from all nodes at 0 V (uic). A first try, hysteresis in the input
  bridge, made the bridge read 'unknown' between its thresholds; it broke the search (code 64 for
  c_star 45.3 in the d_cosim demonstration) and was reverted.

## F11. The rounding search misses by one count near the top codes: listed
- What: the logic test of lq_trim_sar returns round(c_star) - 1 in 11 of 84 cases (c_star = 64.8,
  90.8, 110.8, 120.8, 126.8 at some clock phases).
- Cause: the 16-period count is quantised to one 20 MHz clock (0.31 %). Where the trial code's
  16-period time lies within one clock above 320 counts, SQ's phase against the clock decides.
- Fix: none within the specification, which fixes 16 periods against 320 (the design review, 'Raised
  and not adopted'). The returned codes stay within 0.53 % of 1.000 MHz. The cases stay in the test
  as listed misses.

## F12. The frequency drifted 4.1 % at ff, -40 C, 3.6 V (met since issues 12 and 13)
- What: drift bench at ff, CI run of commit 37f2d8d: code 38 from the search at 25 C, 3.3 V, then
  4.09 % at -40 C, 3.6 V (limit 4 %) and 3.44 % at -40 C, 3.0 V; 1.66 to 1.85 % at 85 C. The worst at
  tt is 3.16 % and at ss 2.57 % (both at -40 C, 3.6 V). With a search that chose code 37 (gear
  integration, the first CI run) ff read 3.03 %: one code is about 0.7 % at ff.
- Cause: the running frequency is f0/sqrt(2*gm1*R1) (R2), and the loop gain as built falls from 1.084 at
  25 C to 1.055 at -40 C (rising to 1.098 at 85 C; loopgain bench at tt, --at temp). The beta
  multiplier and lq_ota1's pair are not deep enough in weak inversion for gm1*Rb to stay constant.
  gm2*R1 itself holds within +0.9 % / -0.6 % (a block run of lq_bias and lq_ota2), and rppd's +170 ppm/K
  gives about -1.1 % / +1.0 %.
- Attempt 1 (this cut): none to the circuit; the row is measured at every corner and listed.
- Fix: not made in the first cut. One way is a multiplier unit deeper in weak inversion (with lq_ota1's
  pair to match, at a cost in CDU lag); another is a small temperature term in lq_ota2's DAC reference.
  It is listed as pending with its best figure.
- Met since the CI run of commit f08b8eb (issues 12 and 13): 3.41 % at ff, -40 C, 3.6 V (code 37), 2.49 %
  at tt and 1.80 % at ss at their worst. Two changes of that commit bear on it and were not separated:
  lq_squarer's latch no longer loads Z1 (the loop gain as built reads 1.085 at ss, 1.108 at tt and 1.133
  at ff, against 1.060, 1.084 and 1.109), and the trim DAC's units no longer lose current to their
  switches' drops, which moved with temperature as well as with VDDD (F18). No change was aimed at it.

## F13. Transients stopped at EN with the drawn trim array
- What: psr bench at tt: 'timestep too small' at 2.005 us, just after EN rose at VDD = 3.0 V. It first
  appeared once the trim array was drawn as separate unit instances; the drafts, with m, ran.
- Cause: when a bit is off, the sources of its units float. Only sub-threshold leakage ties them, and
  with 64 separate devices on such a node the solver lost its step at the enable edge.
- Fix: the configuration's spice options add rshunt = 1e12 (1 pA/V from every node to ground, far below
  any conductance of the circuit: Rz2 is about 180 Mohm). The psr bench then reads 0.424 %/V.

## F14. The squarer had no hysteresis
- What: in the first drawing, lq_squarer's cross-coupled pair was 0.3 of its diodes' width. It did not
  latch: SQ switched at VREF1 + 7.9 mV in both directions (a DC sweep at tt, made while the schematics'
  notes were checked).
- Fix: L3 and L4 are 1.1 times the diodes' width. A 0.1 V triangle on Z1 at tt now switches at +3.2 mV
  rising and -3.1 mV falling. At 1.27 times (2.8u) it was +-13 mV.
- Side effect: the loopgain bench holds Z1 at VREF1, the squarer's balance point, where its latch loads
  Z1. There the as-built loop gain reads 1.084 at tt, against 1.107 without hysteresis. The running
  circuit spends its period latched one way or the other. With this change and F13's rshunt together,
  the osc deck at tt moved from 0.99696 to 0.99866 MHz and from 89.88 to 90.06 deg.

## F15. Runs at -40 C stopped at EN with gear integration
- What: in the first CI run, 3 of the drift bench's 12 runs stopped 5 ns after EN rose with 'timestep
  too small ... trouble with node xdut.vdda': tt at -40 C (3.0 and 3.6 V) and ff at -40 C, 3.0 V. A
  slower EN edge (200 ns) only moved the stop into the ramp.
- Cause: ngspice's gear integration lost its step as the bias came up at -40 C; trapezoidal
  integration goes through. The other settings (reltol 1e-3, an ideal capacitor for CA) did not help.
- Fix: the configuration's spice options and the command benches use method=trap. The runs that
  passed before read the same within 0.02 % in f and 0.002 deg in phase: osc at tt, 0.998870 against
  0.998665 MHz, 90.057 against 90.055 deg. startup, ripple, psr and the trim search were rerun with
  trap at tt, and startup at ss and ff; all completed with figures as before.

## F16. SQ stayed stuck where Z1's mean sat off VREF1 (issue 12)
- What: a mismatch draw of the whole circuit at tt (the issue's own deck, seed 1) oscillated at
  0.909 MHz with Z1 from 44 mV below to 15 mV above VREF1, and SQ never toggled: the trim search
  ended on its stuck-SQ path. On the sign-off seed the block run of lq_squarer (benches/squarer.sp,
  signoff sim at tt on commit 540506e) showed it: with Z1 at its smallest swing (18.8 mV peak, where
  Io1 meets its 5 uA floor) and its mean 85 mV above or below VREF1, SQ made no edge, at the nominal
  corner and in all 200 mismatch samples; the threshold against INN had mean 9.7 mV, sigma 5.7 mV, 135
  of 199 samples above 6 mV, the largest 27 mV, and sample 185 did not toggle up to 30 mV. The osc
  bench's 20 samples (a scratch run with SQ loaded) did not show it: there the parts that oscillate
  swing Z1 by 31 to 116 mV, and each toggled SQ once a period.
- Cause: Z1's DC level is the loop's, not VREF1's (iz = 0 at DC: OTA1's offset and the copies' DC
  errors over 2*gm1): 20.8 mV sigma from VREF1 over those 20 samples, -30 to +60 mV. The squarer decided
  at VREF1, through a latch whose 2u/1u loads in weak inversion moved its own threshold by several mV.
- Fix: lq_squarer decides against Z1's own mean. A folded preamplifier (M1 on Z1, M2 on VM) has
  diode loads L1, L2; their 1/16 copies K1, K2 (with the mirror N5, N6) integrate the loads' current
  difference on CM (0.46 pF), so VM settles where the preamplifier's two currents balance on average
  (its high-pass corner about 250 kHz); stage 2 compares the same two load voltages. The pair's, the
  fold's and the loads' offsets cancel; K1/K2, N5/N6, Q1/Q2 and N3/N4 remain, over the preamplifier's
  gain of about 3. No loop runs from SQ back and there is no latch, so a part that does not oscillate
  leaves SQ still, and the search's stuck-SQ check keeps working. RS holds VM at INN while EN is low.
- Drafts on the way (block runs of SPICE drafts, 32 mismatch samples each): the load copies driving
  stage 2 as currents were too slow at small overdrive (threshold 32 to 38 mV); a latch after the
  preamplifier added its loads' mismatch over a gain of 2 (threshold sigma 1.8 mV); current-steered
  hysteresis stopped the solver ('timestep too small') on its switches' floating nodes, and was left
  out; NMOS diode loads in strong inversion left the input pair in triode (drains at 1.08 V, source at
  1.10 V), hence the fold.
- Runs (signoff sim at tt on the mended circuit): squarer bench: threshold 1 mV nominal, 0 to 6 mV
  over 200 samples (sigma 1.36 mV) against 6 mV; one rising edge a period in every sample with Z1's
  mean on VREF1 and 85 mV off it; no edge with Z1 flat. The load on Z1 fell: 0.008 uS and 14 fF at the
  fundamental, against 0.086 uS (up to 0.16 uS) and 27 fF for the latch. osc bench: SQ toggles once a
  period at code 64; Io1 16.3 uA against 15.5 uA; supply current 101.5 uA against 97.1 uA (the
  squarer's fold and stage 2 cost 4.5 uA).

## F17. A standard-cell buffer on EN stopped the transients at EN
- What: with EN, TRIM and SRCH driven through sg13g2_buf_1 cells (a draft of the benches for issues 12
  and 13), each of the psr_vddd bench's three runs at tt stopped at 2.0035 us with 'timestep too small
  ... trouble with node xben.net1', the EN buffer's inner node, just after EN rose.
- Cause: not isolated; the buffer alone, driven by the same edge, runs. Its 130 nm devices switch in tens
  of ps into lq_bias's EN level shifter as the bias starts.
- Fix: EN, TRIM and SRCH come from sources at VDDD's level that follow the vddd node; SQ still loads one
  sg13g2_buf_1 input in every whole-circuit bench and in the search (the osc bench's mismatch run
  goes through with it).

## F18. The frequency followed VDDD: 2.14 %/V (issue 13)
- What: psr_vddd bench (VDD 3.3 V, VDDD 1.08, 1.20 and 1.32 V, code 64, tt; signoff sim on commit
  540506e with the bench added): f 0.99569, 0.99886 and 1.00080 MHz, 2.14 %/V against 0.5 %/V. The psr
  bench moves VDD only.
- Cause: each unit of lq_ota2's trim DAC (1u/10u, weak inversion) has its source on an hv NMOS switch
  whose gate is at VDDD (the TRIM bits' high level; S0 of the K0 leg is tied to it). The switches'
  widths (2u for 1 to 16 units, 4u for 32, 8u for 64, 2u for K0's 10) gave each leg its own drop, and
  the reference diodes DR sat on VSS with none: the drops, which follow VDDD through the switches'
  on-resistance, degenerated the units by a few percent of current per mV.
- Fix: every switch has 1u of width for each unit it carries (S0 10u, SB0 1u to SB6 64u, SBH 0.5u for
  the half unit's stack), and the reference diodes sit on their own switch SR (8u, gate on VDDD): every
  unit's source, the reference's too, sits at the same drop (0.17 mV at tt, code 64, the op bench), so
  the mirror ratios do not follow it. The 7-bit binary mirror, K0, the half-unit leg and the units stay.
- Run: psr_vddd at tt on the mended circuit: 0.000356 %/V (f 1.0105 MHz at each VDDD). f at code 64
  rose 1.2 % (0.99887 to 1.0105 MHz, osc bench at tt): the units no longer lose current to their drops.
