v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lq_ota2} -1100 -556 0 0 0.6 0.6 {}
T {lq_ota2 -- gm2 of the MO-CCCDTA: a PMOS pair in weak inversion with a 7-bit binary trim tail.
Ports: VDDA VSS VDDD INP INN XN GPO GNO IB TRIM[6] .. TRIM[0] SRCH VCP VCN
  INP = Z2, INN = VREF2. XN -> Z1: I1 - I2 = -gm2*vz2. GPO (PMOS line, carries I2) and GNO (NMOS line,
  carries I1) are the lines of the +gm2*vz2 output (I2 - I1), for lq_outmirror #1 (R1: the +gm2 lines).
  IB: sourced by lq_bias (0.31 uA at tt) into the DAC reference diode (8 units).
Trim law: tail = 2 * Iu * (K0 + code + 1/2 - SRCH/2), K0 = 10, Iu = IB/8 (38.8 nA at tt): the half-unit
  leg is on in use and off during the search (R3). TRIM and SRCH are 1.2 V (VDDD) logic: each bit's switch
  is an hv NMOS at the VSS end of its leg, driven directly; SRCH is inverted on VDDD for the half leg.
  Every switch has 1u of width for each unit it carries (S0 10u, SB0 1u .. SB6 64u, SBH 0.5u for the half
  unit's stack), and the reference diodes DR sit on SR (8u, gate on VDDD) in the same way: every unit's
  source, the reference's too, sits at the same drop, so the mirror ratios, and gm2, do not follow the
  switches' on-resistance, which follows VDDD.
  Every unit of the array is its own instance (a copy made with m shares one mismatch draw).
Design equation: gm2 = I_pair/(n*UT) per device, I_pair = tail/2; gm2 ~ 8*gm1 at code 64 (as built 66.7 uS,
  9.1*gm1) so that vz2 = w*C1*vz1/gm2 stays small and OTA2 linear (THD): the osc bench at tt swings Z2 by
  +-25 mV for +-58 mV on Z1; gm2 proportional to the tail up to code 127 (span).
Budget (tt, code 64): tail 5.78 uA (the law, 2*Iu*74.5: each unit at Iu = 38.8 nA, its drop that of the
  reference), DAC sum (TR) 2.89 uA (op bench); the lines and XN scale with the tail (8.57 uA at a tail of 5.65 uA,
  the first cut's op bench; not re-measured).
Lag (R5): pair -> GN2 -> GPO two poles, pair -> GNO one pole; XN lags -vz2 by 1.47 deg at 1 MHz (1.23 deg of it
  up to the pair's drains, 0.24 deg in the lines; AC at the op point), cancelled in the loop and in the phase
  by RS2 in series with C2 (lq_core; its lead is 1.36 deg at 1 MHz).
Operating point (tt, code 64): V(CS) = 1.65 V, V(GNO) = V(GN2) = 0.70 V, V(GPO) = V(GP1) = VDDA - 0.74 V (2.36 V);
  XN's NMOS cascode O2C at Z1 = 0.45 V has VDS 0.13 V, below its VDSsat (0.14 V): see O1, O2.} -1100 -496 0 0 0.28 0.28 {}
C {iopin.sym} -1100 -40 0 0 {name=p1 lab=VDDA}
T {3.10V} -982 -46 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -1100 -10 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1100 20 0 0 {name=p3 lab=VDDD}
T {1.20V} -982 14 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -1100 50 0 0 {name=p4 lab=INP}
T {1.08V} -982 44 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -1100 80 0 0 {name=p5 lab=INN}
T {1.08V} -982 74 0 0 0.24 0.24 {layer=10}
C {opin.sym} -1100 110 0 0 {name=p6 lab=XN}
T {0.45V} -982 104 0 0 0.24 0.24 {layer=10}
C {opin.sym} -1100 140 0 0 {name=p7 lab=GPO}
T {2.36V} -982 134 0 0 0.24 0.24 {layer=10}
C {opin.sym} -1100 170 0 0 {name=p8 lab=GNO}
T {0.70V} -982 164 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -1100 200 0 0 {name=p9 lab=IB}
T {0.64V} -982 194 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -1100 230 0 0 {name=p10 lab=TRIM[6:0]}
T {1000000 (64)} -982 224 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -1100 260 0 0 {name=p11 lab=SRCH}
T {0.00V} -982 254 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -1100 290 0 0 {name=p12 lab=VCP}
T {1.85V} -982 284 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -1100 320 0 0 {name=p13 lab=VCN}
T {1.11V} -982 314 0 0 0.24 0.24 {layer=10}
T {Purple: DC operating point at tt, 3.3 V, 25 C, code 64,
Z1 held at VREF1 (the op bench).
Currents are drain currents of the device or array.} -1140 370 0 0 0.22 0.22 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 480 0 0 {name=SIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 600 0 0 {name=SIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 600 0 0 {name=DR[7:0] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 720 0 0 {name=SR l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 480 0 0 {name=DRC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=U0[9:0] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=S0 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 480 0 0 {name=B0 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=SB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=B1[1:0] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=SB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 480 0 0 {name=B2[3:0] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 600 0 0 {name=SB2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=B3[7:0] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=SB3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 480 0 0 {name=B4[15:0] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=SB4 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 480 0 0 {name=B5[31:0] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 600 0 0 {name=SB5 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 480 0 0 {name=B6[63:0] l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 600 0 0 {name=SB6 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 480 0 0 {name=BH l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 600 0 0 {name=BH2 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 720 0 0 {name=SBH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300.0 0 0 {name=DSC l=1u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=TR l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=TRC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 0 0 0 {name=TT l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 120 0 0 {name=TTC l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 360 0 0 {name=M1 l=1u w=256u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 360 0 0 {name=M2 l=1u w=256u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=D1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 480 0 0 {name=D1C l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=D2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 480 0 0 {name=D2C l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 600 0 0 {name=S1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 480 0 0 {name=S1C l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 0 0 0 {name=P1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 120 0 0 {name=P1C l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 600 0 0 {name=S2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 480 0 0 {name=S2C l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3450 0 0 0 {name=P2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3450 120 0 0 {name=P2C l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3750 0 0 0 {name=O1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3750 120 0 0 {name=O1C l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 600 0 0 {name=O2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 480 0 0 {name=O2C l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -600 450 -600 430 {lab=VDDD}
N -600 480 -600 450 {lab=VDDD}
N -600 510 -600 540 {lab=SRCHB}
N -600 540 -600 570 {lab=SRCHB}
N -600 600 -600 630 {lab=VSS}
N -600 630 -600 650 {lab=VSS}
N -300 450 -300 430 {lab=IB}
N -300 480 -230 480 {lab=VSS}
N -300 510 -300 540 {lab=dr}
N -300 540 -300 570 {lab=dr}
N -300 600 -230 600 {lab=VSS}
N -300 630 -300 650 {lab=sr}
N -300 650 -300 690 {lab=sr}
N -340 720 -360 720 {lab=VDDD}
N -300 750 -300 770 {lab=VSS}
N -300 720 -230 720 {lab=VSS}
N 20 -30 20 -50 {lab=VDDA}
N 20 0 20 -30 {lab=VDDA}
N 20 30 20 60 {lab=tr}
N 20 60 20 90 {lab=tr}
N 20 120 90 120 {lab=VDDA}
N 20 150 20 210.0 {lab=dsc}
N 20 210.0 20 270.0 {lab=dsc}
N 20 300.0 90 300.0 {lab=VSS}
N 20 330 20 375 {lab=ds}
N 20 375 20 420 {lab=ds}
N 20 420 20 450 {lab=ds}
N 20 480 90 480 {lab=VSS}
N 20 510 20 540 {lab=s0}
N 20 540 20 570 {lab=s0}
N 20 600 20 630 {lab=VSS}
N 20 630 20 650 {lab=VSS}
N 280 480 350 480 {lab=VSS}
N 280 510 280 540 {lab=sb0}
N 280 540 280 570 {lab=sb0}
N 280 600 280 630 {lab=VSS}
N 280 630 280 650 {lab=VSS}
N 540 480 610 480 {lab=VSS}
N 540 510 540 540 {lab=sb1}
N 540 540 540 570 {lab=sb1}
N 540 600 540 630 {lab=VSS}
N 540 630 540 650 {lab=VSS}
N 800 480 870 480 {lab=VSS}
N 800 510 800 540 {lab=sb2}
N 800 540 800 570 {lab=sb2}
N 800 600 800 630 {lab=VSS}
N 800 630 800 650 {lab=VSS}
N 1060 480 1130 480 {lab=VSS}
N 1060 510 1060 540 {lab=sb3}
N 1060 540 1060 570 {lab=sb3}
N 1060 600 1060 630 {lab=VSS}
N 1060 630 1060 650 {lab=VSS}
N 1320 480 1390 480 {lab=VSS}
N 1320 510 1320 540 {lab=sb4}
N 1320 540 1320 570 {lab=sb4}
N 1320 600 1320 630 {lab=VSS}
N 1320 630 1320 650 {lab=VSS}
N 1580 480 1650 480 {lab=VSS}
N 1580 510 1580 540 {lab=sb5}
N 1580 540 1580 570 {lab=sb5}
N 1580 600 1580 630 {lab=VSS}
N 1580 630 1580 650 {lab=VSS}
N 1840 480 1910 480 {lab=VSS}
N 1840 510 1840 540 {lab=sb6}
N 1840 540 1840 570 {lab=sb6}
N 1840 600 1840 630 {lab=VSS}
N 1840 630 1840 650 {lab=VSS}
N 2100 480 2170 480 {lab=VSS}
N 2100 510 2100 540 {lab=hh}
N 2100 540 2100 570 {lab=hh}
N 2100 600 2170 600 {lab=VSS}
N 2100 630 2100 660 {lab=sbh}
N 2100 660 2100 690 {lab=sbh}
N 2100 720 2100 750 {lab=VSS}
N 2100 750 2100 770 {lab=VSS}
N 20 420 280 420 {lab=ds}
N 280 420 540 420 {lab=ds}
N 540 420 800 420 {lab=ds}
N 800 420 1060 420 {lab=ds}
N 1060 420 1320 420 {lab=ds}
N 1320 420 1580 420 {lab=ds}
N 1580 420 1840 420 {lab=ds}
N 1840 420 2100 420 {lab=ds}
N 280 420 280 450 {lab=ds}
N 540 420 540 450 {lab=ds}
N 800 420 800 450 {lab=ds}
N 1060 420 1060 450 {lab=ds}
N 1320 420 1320 450 {lab=ds}
N 1580 420 1580 450 {lab=ds}
N 1840 420 1840 450 {lab=ds}
N 2100 420 2100 450 {lab=ds}
N 2670 -30 2670 -50 {lab=VDDA}
N 2670 0 2670 -30 {lab=VDDA}
N 2670 30 2670 60 {lab=tt}
N 2670 60 2670 90 {lab=tt}
N 2670 120 2740 120 {lab=VDDA}
N 2520 360 2520 330 {lab=CS}
N 2520 390 2520 420 {lab=GNO}
N 2520 420 2520 450 {lab=GNO}
N 2520 480 2590 480 {lab=VSS}
N 2520 510 2520 540 {lab=d1}
N 2520 540 2520 570 {lab=d1}
N 2520 600 2520 630 {lab=VSS}
N 2520 630 2520 650 {lab=VSS}
N 2820 360 2820 330 {lab=CS}
N 2820 390 2820 420 {lab=GN2}
N 2820 420 2820 450 {lab=GN2}
N 2820 480 2890 480 {lab=VSS}
N 2820 510 2820 540 {lab=d2}
N 2820 540 2820 570 {lab=d2}
N 2820 600 2820 630 {lab=VSS}
N 2820 630 2820 650 {lab=VSS}
N 2670 150 2670 195 {lab=CS}
N 2670 195 2670 240 {lab=CS}
N 2520 240 2670 240 {lab=CS}
N 2670 240 2820 240 {lab=CS}
N 2520 240 2520 330 {lab=CS}
N 2820 240 2820 330 {lab=CS}
N 3170 -30 3170 -50 {lab=VDDA}
N 3170 0 3170 -30 {lab=VDDA}
N 3170 30 3170 60 {lab=f1}
N 3170 60 3170 90 {lab=f1}
N 3170 120 3240 120 {lab=VDDA}
N 3170 150 3170 300 {lab=GP1}
N 3170 300 3170 450 {lab=GP1}
N 3170 480 3240 480 {lab=VSS}
N 3170 510 3170 540 {lab=e1}
N 3170 540 3170 570 {lab=e1}
N 3170 600 3170 630 {lab=VSS}
N 3170 630 3170 650 {lab=VSS}
N 3470 -30 3470 -50 {lab=VDDA}
N 3470 0 3470 -30 {lab=VDDA}
N 3470 30 3470 60 {lab=f2}
N 3470 60 3470 90 {lab=f2}
N 3470 120 3540 120 {lab=VDDA}
N 3470 150 3470 300 {lab=GPO}
N 3470 300 3470 450 {lab=GPO}
N 3470 480 3540 480 {lab=VSS}
N 3470 510 3470 540 {lab=e2}
N 3470 540 3470 570 {lab=e2}
N 3470 600 3470 630 {lab=VSS}
N 3470 630 3470 650 {lab=VSS}
N 3770 -30 3770 -50 {lab=VDDA}
N 3770 0 3770 -30 {lab=VDDA}
N 3770 30 3770 60 {lab=g1}
N 3770 60 3770 90 {lab=g1}
N 3770 120 3840 120 {lab=VDDA}
N 3770 150 3770 300 {lab=XN}
N 3770 300 3770 450 {lab=XN}
N 3770 480 3840 480 {lab=VSS}
N 3770 510 3770 540 {lab=g2}
N 3770 540 3770 570 {lab=g2}
N 3770 600 3770 630 {lab=VSS}
N 3770 630 3770 650 {lab=VSS}
C {lab_pin.sym} -600 430 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -640 480 0 0 {name=l2 lab=SRCH}
C {lab_pin.sym} -600 540 0 1 {name=l3 lab=SRCHB}
C {lab_pin.sym} -640 600 0 0 {name=l4 lab=SRCH}
C {lab_pin.sym} -600 650 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -300 430 0 1 {name=l6 lab=IB}
C {lab_pin.sym} -340 480 0 0 {name=l7 lab=VCN}
C {lab_pin.sym} -230 480 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -300 540 0 1 {name=l9 lab=dr}
C {lab_pin.sym} -340 600 0 0 {name=l10 lab=IB}
C {lab_pin.sym} -300 650 0 1 {name=l11 lab=sr}
C {lab_pin.sym} -230 600 0 1 {name=l11e lab=VSS}
C {lab_pin.sym} -360 720 0 0 {name=l11b lab=VDDD}
C {lab_pin.sym} -300 770 0 1 {name=l11c lab=VSS}
C {lab_pin.sym} -230 720 0 1 {name=l11d lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=dsc}
C {lab_pin.sym} 20 60 0 1 {name=l14 lab=tr}
C {lab_pin.sym} -20 120 0 0 {name=l15 lab=VCP}
C {lab_pin.sym} 90 120 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 20 210.0 0 1 {name=l17 lab=dsc}
C {lab_pin.sym} -20 300.0 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 90 300.0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 375 0 1 {name=l20 lab=ds}
C {lab_pin.sym} -20 480 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 90 480 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 540 0 1 {name=l23 lab=s0}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=VDDD}
C {lab_pin.sym} 20 650 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 240 480 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 350 480 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 280 540 0 1 {name=l28 lab=sb0}
C {lab_pin.sym} 240 600 0 0 {name=l29 lab=TRIM[0]}
C {lab_pin.sym} 280 650 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 500 480 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 610 480 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 540 540 0 1 {name=l33 lab=sb1}
C {lab_pin.sym} 500 600 0 0 {name=l34 lab=TRIM[1]}
C {lab_pin.sym} 540 650 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 760 480 0 0 {name=l36 lab=IB}
C {lab_pin.sym} 870 480 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 800 540 0 1 {name=l38 lab=sb2}
C {lab_pin.sym} 760 600 0 0 {name=l39 lab=TRIM[2]}
C {lab_pin.sym} 800 650 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 1130 480 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1060 540 0 1 {name=l43 lab=sb3}
C {lab_pin.sym} 1020 600 0 0 {name=l44 lab=TRIM[3]}
C {lab_pin.sym} 1060 650 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1280 480 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1390 480 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 540 0 1 {name=l48 lab=sb4}
C {lab_pin.sym} 1280 600 0 0 {name=l49 lab=TRIM[4]}
C {lab_pin.sym} 1320 650 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1540 480 0 0 {name=l51 lab=IB}
C {lab_pin.sym} 1650 480 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1580 540 0 1 {name=l53 lab=sb5}
C {lab_pin.sym} 1540 600 0 0 {name=l54 lab=TRIM[5]}
C {lab_pin.sym} 1580 650 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1800 480 0 0 {name=l56 lab=IB}
C {lab_pin.sym} 1910 480 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1840 540 0 1 {name=l58 lab=sb6}
C {lab_pin.sym} 1800 600 0 0 {name=l59 lab=TRIM[6]}
C {lab_pin.sym} 1840 650 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 2060 480 0 0 {name=l61 lab=IB}
C {lab_pin.sym} 2170 480 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2100 540 0 1 {name=l63 lab=hh}
C {lab_pin.sym} 2060 600 0 0 {name=l64 lab=IB}
C {lab_pin.sym} 2170 600 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2100 660 0 1 {name=l66 lab=sbh}
C {lab_pin.sym} 2060 720 0 0 {name=l67 lab=SRCHB}
C {lab_pin.sym} 2100 770 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2670 -50 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 2630 0 0 0 {name=l70 lab=dsc}
C {lab_pin.sym} 2670 60 0 1 {name=l71 lab=tt}
C {lab_pin.sym} 2630 120 0 0 {name=l72 lab=VCP}
C {lab_pin.sym} 2740 120 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2480 360 0 0 {name=l74 lab=INP}
C {lab_pin.sym} 2520 420 0 1 {name=l75 lab=GNO}
C {lab_pin.sym} 2480 480 0 0 {name=l76 lab=VCN}
C {lab_pin.sym} 2590 480 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2520 540 0 1 {name=l78 lab=d1}
C {lab_pin.sym} 2480 600 0 0 {name=l79 lab=GNO}
C {lab_pin.sym} 2520 650 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 2780 360 0 0 {name=l81 lab=INN}
C {lab_pin.sym} 2820 420 0 1 {name=l82 lab=GN2}
C {lab_pin.sym} 2780 480 0 0 {name=l83 lab=VCN}
C {lab_pin.sym} 2890 480 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2820 540 0 1 {name=l85 lab=d2}
C {lab_pin.sym} 2780 600 0 0 {name=l86 lab=GN2}
C {lab_pin.sym} 2820 650 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2670 195 0 1 {name=l88 lab=CS}
C {lab_pin.sym} 3170 -50 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 3130 0 0 0 {name=l90 lab=GP1}
C {lab_pin.sym} 3170 60 0 1 {name=l91 lab=f1}
C {lab_pin.sym} 3130 120 0 0 {name=l92 lab=VCP}
C {lab_pin.sym} 3240 120 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 3170 300 0 1 {name=l94 lab=GP1}
C {lab_pin.sym} 3130 480 0 0 {name=l95 lab=VCN}
C {lab_pin.sym} 3240 480 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 3170 540 0 1 {name=l97 lab=e1}
C {lab_pin.sym} 3130 600 0 0 {name=l98 lab=GNO}
C {lab_pin.sym} 3170 650 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3470 -50 0 1 {name=l100 lab=VDDA}
C {lab_pin.sym} 3430 0 0 0 {name=l101 lab=GPO}
C {lab_pin.sym} 3470 60 0 1 {name=l102 lab=f2}
C {lab_pin.sym} 3430 120 0 0 {name=l103 lab=VCP}
C {lab_pin.sym} 3540 120 0 1 {name=l104 lab=VDDA}
C {lab_pin.sym} 3470 300 0 1 {name=l105 lab=GPO}
C {lab_pin.sym} 3430 480 0 0 {name=l106 lab=VCN}
C {lab_pin.sym} 3540 480 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3470 540 0 1 {name=l108 lab=e2}
C {lab_pin.sym} 3430 600 0 0 {name=l109 lab=GN2}
C {lab_pin.sym} 3470 650 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 3770 -50 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 3730 0 0 0 {name=l112 lab=GP1}
C {lab_pin.sym} 3770 60 0 1 {name=l113 lab=g1}
C {lab_pin.sym} 3730 120 0 0 {name=l114 lab=VCP}
C {lab_pin.sym} 3840 120 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 3770 300 0 1 {name=l116 lab=XN}
C {lab_pin.sym} 3730 480 0 0 {name=l117 lab=VCN}
C {lab_pin.sym} 3840 480 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 3770 540 0 1 {name=l119 lab=g2}
C {lab_pin.sym} 3730 600 0 0 {name=l120 lab=GN2}
C {lab_pin.sym} 3770 650 0 1 {name=l121 lab=VSS}
T {1.20V} -523 534 0 0 0.24 0.24 {layer=10}
T {0.64V} -260.8 424 0 0 0.24 0.24 {layer=10}
T {0.31uA (8 units)} -346 612 0 1 0.24 0.24 {layer=10}
T {0.17mV} -280 660 0 0 0.24 0.24 {layer=10}
T {2.89uA} -26 12 0 1 0.24 0.24 {layer=10}
T {1.98V} 71.8 204 0 0 0.24 0.24 {layer=10}
T {2.89uA} -26 312 0 1 0.24 0.24 {layer=10}
T {0.40V} 59.2 369 0 0 0.24 0.24 {layer=10}
T {0.39uA (10 units)} -26 492 0 1 0.24 0.24 {layer=10}
T {off (1 unit)} 234 492 0 1 0.24 0.24 {layer=10}
T {off (2 units)} 494 492 0 1 0.24 0.24 {layer=10}
T {off (4 units)} 754 492 0 1 0.24 0.24 {layer=10}
T {off (8 units)} 1014 492 0 1 0.24 0.24 {layer=10}
T {off (16 units)} 1274 492 0 1 0.24 0.24 {layer=10}
T {off (32 units)} 1534 492 0 1 0.24 0.24 {layer=10}
T {2.48uA (64 units)} 1794 492 0 1 0.24 0.24 {layer=10}
T {19.5nA (half unit)} 2054 492 0 1 0.24 0.24 {layer=10}
T {5.78uA (tail)} 2624 12 0 1 0.24 0.24 {layer=10}
T {2.89uA} 2474 372 0 1 0.24 0.24 {layer=10}
T {0.70V} 2571.8 414 0 0 0.24 0.24 {layer=10}
T {2.89uA} 2474 612 0 1 0.24 0.24 {layer=10}
T {2.89uA} 2774 372 0 1 0.24 0.24 {layer=10}
T {0.70V} 2871.8 414 0 0 0.24 0.24 {layer=10}
T {2.89uA} 2774 612 0 1 0.24 0.24 {layer=10}
T {1.65V} 2709.2 189 0 0 0.24 0.24 {layer=10}
T {2.86uA} 3124 12 0 1 0.24 0.24 {layer=10}
T {2.36V} 3221.8 294 0 0 0.24 0.24 {layer=10}
T {2.86uA} 3124 612 0 1 0.24 0.24 {layer=10}
T {2.86uA} 3424 12 0 1 0.24 0.24 {layer=10}
T {2.36V} 3521.8 294 0 0 0.24 0.24 {layer=10}
T {2.86uA} 3424 612 0 1 0.24 0.24 {layer=10}
T {2.86uA} 3724 12 0 1 0.24 0.24 {layer=10}
T {0.45V} 3809.2 294 0 0 0.24 0.24 {layer=10}
T {2.81uA} 3724 612 0 1 0.24 0.24 {layer=10}
T {O2C: VDS 0.13 V < VDSsat 0.14 V
(gm/gds 9; D2C: 37)} 3900 462 0 0 0.24 0.24 {layer=10}
T {SIP, SIN: SRCH inverter on
VDDD: SRCHB drives the half-
unit leg (on in use)} -760 700 0 0 0.24 0.24 {}
T {DR: DAC reference diode, 8 units (1u/10u
each: moderate inversion, gm/Id 14 /V at
38.8 nA; sigma(I)/I ~ 2 % a unit, estimate,
for a monotonic 7-bit DAC), cascoded like
the units} -460 700 0 0 0.24 0.24 {}
T {U0: K0 = 10 always-on units behind an
always-on switch (gate VDDD), so every
unit sees the same switch drop} -130 700 0 0 0.24 0.24 {}
T {B0..B6: binary legs of 1, 2, .. 64 separate unit instances,
each behind its own switch (TRIM[i], 1.2 V)} 250 700 0 0 0.24 0.24 {}
T {BH, BH2: the half-unit leg: two
units in series (half the
current), switched by SRCHB} 1980 830 0 0 0.24 0.24 {}
T {DSC: one cascode for the whole array:
all units see the same VDS, and VDDA
does not reach them (pushing)} 130 240 0 0 0.24 0.24 {}
T {TR, TT: PMOS tail mirror 1:2, 4u/4u
strong inversion; cascoded} 130 -60 0 0 0.24 0.24 {}
T {TR, TT: PMOS tail mirror 1:2, 4u/4u strong
inversion; cascoded} 2770 -60 0 0 0.24 0.24 {}
T {M1, M2: input pair 256u/1u: weak inversion
up to code 127 (gm/Id 23.6 /V at code 64,
22.3 /V at code 127), so gm2 follows the
tail (trim span); wells on CS} 2380 700 0 0 0.24 0.24 {}
T {D1, D2: NMOS cascoded diodes under the pair:
GNO carries I1, GN2 carries I2; 2u/0.5u for
line poles >= 150 MHz (AC at the op point:
GNO ~340, GN2 ~490, GP1 ~290, GPO ~200 MHz)} 2380 800 0 0 0.24 0.24 {}
T {S1, P1: I1 turned into a PMOS line GP1
(for XN)} 3030 700 0 0 0.24 0.24 {}
T {S2, P2: I2 turned into the PMOS line GPO
(for lq_outmirror #1)} 3330 700 0 0 0.24 0.24 {}
T {O1, O2: XN = +I1 (PMOS copy of GP1) - I2
(NMOS copy of GN2) = -gm2*vz2 into Z1;
cascoded. At Z1 = VREF1 = 0.45 V the NMOS
cascode O2C is at the edge of saturation
(VDS 0.13 V, VDSsat 0.14 V): XN's NMOS
side is 10 Mohm, set by O2 below it,
against R1 = 73.6 kohm; counted in the
loop gain as built} 3650 700 0 0 0.24 0.24 {}
T {Trim DAC (7 bit) and tail reference} -660 320 0 0 0.4 0.4 {}
T {Tail mirror 1:2, input pair, line outputs} 2380 -160 0 0 0.4 0.4 {}
