* lq_core -- the drawn core of lavender-quad: lq_ccdta with C1, C2 (cap_cmim), R1 and R1REF (rppd).
* Ports: VDDA VSS VDDD ENH VREF2 GPO GNO GPZ GNZ IB_OTA1 IB_ZR IB_OTA2 VCP VCN TRIM[6] .. TRIM[0] SRCH
*        Z1 VREF1 (for lq_squarer) Z2 (for the block benches)
* Oscillator (plan of record, section 1): s^2 + (s/C1)(1/R1 - 2*gm1) + 2*gm1*gm2/(C1*C2) = 0; it runs at
*   w^2 = N2*gm2/(R1*C1*C2) once lq_ota1 compresses to 2*gm1,eff*R1 = 1 (R2).
* Sizes (typical): R1 = 74.6 kohm, C1 = 4.24 pF: w*C1*R1 = 2.0 at 1 MHz (review case 4: halves the third
*   harmonic's shift of the zero crossings against w*C1*R1 = 0.7); C2 = 4.35 pF with gm2 = 8*gm1.
.subckt lq_core VDDA VSS VDDD ENH VREF2 GPO GNO GPZ GNZ IB_OTA1 IB_ZR IB_OTA2 VCP VCN
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SRCH Z1 VREF1 Z2
XCCDTA VDDA VSS VDDD ENH Z1 Z2 VREF1 VREF2 GPO GNO GPZ GNZ IB_OTA1 IB_ZR IB_OTA2 VCP VCN
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SRCH lq_ccdta
* Z1: C1 || R1 to VSS; +iz from z1, -gm2*vz2 from lq_ota2, I_R from lq_zstage (R1 carries it at VREF1)
XC1 Z1 VSS cap_cmim w=50u l=56.5u m=1
XR1 Z1 VSS VSS lq_r1
* Z2: C2 to VSS through RS2 (~1 kohm, rppd); +iz from z2. RS2 gives C2 a lead of atan(w*C2*RS2) ~ 1.5 deg
*   that cancels lq_ota2's lag: in the phase (Io1 is lq_ota2's copy of vz2) and in the loop gain (R5)
XC2 Z2C VSS cap_cmim w=50u l=60u m=1
XRS2 Z2 Z2C VSS rppd w=1u l=3.0u b=0 m=1
* VREF1: R1REF = 4 x R1 (four R1 units in series) carries I_R/4: V(VREF1) = I_R*R1
XR1REF1 VREF1 VR1A VSS lq_r1
XR1REF2 VR1A VR1B VSS lq_r1
XR1REF3 VR1B VR1C VSS lq_r1
XR1REF4 VR1C VSS VSS lq_r1
.ends lq_core

* lq_r1 -- the R1 unit: rppd 0.5u x 143u, ~74 kohm; B is the body (VSS in lq_core).
*   R1 is one unit, R1REF four in series; a bench that needs R1's value instantiates this unit.
.subckt lq_r1 P M B
XR P M B rppd w=0.5u l=143u b=0 m=1
.ends lq_r1
