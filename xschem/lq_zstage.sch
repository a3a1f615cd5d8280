v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lq_zstage} -700 -400 0 0 0.6 0.6 {}
T {lq_zstage -- the two z copies of iz, the DC source I_R into Z1 with its replica, and the start-up kick switches.
Ports: VDDA VSS GPZ GNZ Z1 Z2 IR VREF1 VCP VCN ENH
  z1 = z2 = +iz (PMOS slave on GPZ minus NMOS slave on GNZ, each equal to the line device).
  IR: sunk by lq_bias (1.55 uA at tt); 4 x IR into Z1 (I_R), 1 x IR into VREF1 (R1REF = 4*R1 in lq_core),
  so V(VREF1) = IR*4*R1 = I_R*R1 and Z1 sits at VREF1 with no DC across vz1 (added port VREF1).
  ENH low (disabled): Z1 and Z2 held at VSS; on enable they slew to their DC points: the start-up kick.
Budget (tt): z1, z2 0.63 uA each, I_R 6.22 uA + 1.55 uA replica + 1.55 uA IR diode: 10.6 uA from VDDA.
Operating point (tt): V(Z1) = V(VREF1) = 0.45 V (I_R*R1: 6.22 uA into 72.7 kohm DC), V(Z2) = VREF2 = 1.08 V.
  At Z1 = 0.45 V the z1 NMOS cascode Z1NC has VDS 0.09 V, below its VDSsat (0.12 V): see Z1P, Z1N.} -700 -340 0 0 0.28 0.28 {}
C {iopin.sym} -700 -40 0 0 {name=p1 lab=VDDA}
T {3.11V} -607 -46 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 -10 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 20 0 0 {name=p3 lab=GPZ}
T {2.43V} -607 14 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 50 0 0 {name=p4 lab=GNZ}
T {0.66V} -607 44 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 80 0 0 {name=p5 lab=Z1}
T {0.45V} -607 74 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 110 0 0 {name=p6 lab=Z2}
T {1.08V} -607 104 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 140 0 0 {name=p7 lab=IR}
T {1.74V} -607 134 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 170 0 0 {name=p8 lab=VREF1}
T {0.45V} -607 164 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 200 0 0 {name=p9 lab=VCP}
T {1.85V} -607 194 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 230 0 0 {name=p10 lab=VCN}
T {1.11V} -607 224 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 260 0 0 {name=p11 lab=ENH}
T {3.11V} -607 254 0 0 0.24 0.24 {layer=10}
T {Purple: DC operating point at tt, 3.3 V, 25 C, code 64,
Z1 held at VREF1 (the op bench).
Currents are drain currents of the device or array.} -740 310 0 0 0.22 0.22 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 240 0 0 {name=IP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 360 0 0 {name=IN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 0 0 0 {name=Z1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 120 0 0 {name=Z1PC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 360 0 0 {name=Z1N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 240 0 0 {name=Z1NC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 0 0 0 {name=Z2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 120 0 0 {name=Z2PC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 360 0 0 {name=Z2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 240 0 0 {name=Z2NC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=RD l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=RDC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=RZ l=8u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=RZC l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=RF l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=RFC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 384.0 0 0 {name=CV1 l=20u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 360 0 0 {name=K1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 360 0 0 {name=K2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=VDDA}
N 20 0 20 -30 {lab=VDDA}
N 20 30 20 60 {lab=r0}
N 20 60 20 90 {lab=r0}
N 20 120 90 120 {lab=VDDA}
N 20 150 20 170 {lab=IR}
N 320 -30 320 -50 {lab=VDDA}
N 320 0 320 -30 {lab=VDDA}
N 320 30 320 60 {lab=r1}
N 320 60 320 90 {lab=r1}
N 320 120 390 120 {lab=VDDA}
N 320 150 320 170 {lab=Z1}
N 620 -30 620 -50 {lab=VDDA}
N 620 0 620 -30 {lab=VDDA}
N 620 30 620 60 {lab=r2}
N 620 60 620 90 {lab=r2}
N 620 120 690 120 {lab=VDDA}
N 620 150 620 170 {lab=VREF1}
N 620 354.0 620 334.0 {lab=VSS}
N 620 384.0 620 354.0 {lab=VSS}
N 620 414.0 620 434.0 {lab=VSS}
N 970 -30 970 -50 {lab=VDDA}
N 970 0 970 -30 {lab=VDDA}
N 970 30 970 60 {lab=a1}
N 970 60 970 90 {lab=a1}
N 970 120 1040 120 {lab=VDDA}
N 970 150 970 180 {lab=Z1}
N 970 180 970 210 {lab=Z1}
N 970 240 1040 240 {lab=VSS}
N 970 270 970 300 {lab=b1}
N 970 300 970 330 {lab=b1}
N 970 360 970 390 {lab=VSS}
N 970 390 970 410 {lab=VSS}
N 1270 330 1270 310 {lab=Z1}
N 1270 360 1270 390 {lab=VSS}
N 1270 390 1270 410 {lab=VSS}
N 1570 -30 1570 -50 {lab=VDDA}
N 1570 0 1570 -30 {lab=VDDA}
N 1570 30 1570 60 {lab=a2}
N 1570 60 1570 90 {lab=a2}
N 1570 120 1640 120 {lab=VDDA}
N 1570 150 1570 180 {lab=Z2}
N 1570 180 1570 210 {lab=Z2}
N 1570 240 1640 240 {lab=VSS}
N 1570 270 1570 300 {lab=b2}
N 1570 300 1570 330 {lab=b2}
N 1570 360 1570 390 {lab=VSS}
N 1570 390 1570 410 {lab=VSS}
N 1870 330 1870 310 {lab=Z2}
N 1870 360 1870 390 {lab=VSS}
N 1870 390 1870 410 {lab=VSS}
N 2170 210 2170 190 {lab=VDDA}
N 2170 240 2170 210 {lab=VDDA}
N 2170 270 2170 300 {lab=ENB}
N 2170 300 2170 330 {lab=ENB}
N 2170 360 2170 390 {lab=VSS}
N 2170 390 2170 410 {lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IR}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=r0}
C {lab_pin.sym} -20 120 0 0 {name=l4 lab=VCP}
C {lab_pin.sym} 90 120 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=IR}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=IR}
C {lab_pin.sym} 320 60 0 1 {name=l9 lab=r1}
C {lab_pin.sym} 280 120 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 390 120 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 320 170 0 1 {name=l12 lab=Z1}
C {lab_pin.sym} 620 -50 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IR}
C {lab_pin.sym} 620 60 0 1 {name=l15 lab=r2}
C {lab_pin.sym} 580 120 0 0 {name=l16 lab=VCP}
C {lab_pin.sym} 690 120 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 620 170 0 1 {name=l18 lab=VREF1}
C {lab_pin.sym} 620 334.0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 580 384.0 0 0 {name=l20 lab=VREF1}
C {lab_pin.sym} 620 434.0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 970 -50 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 930 0 0 0 {name=l23 lab=GPZ}
C {lab_pin.sym} 970 60 0 1 {name=l24 lab=a1}
C {lab_pin.sym} 930 120 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 1040 120 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 970 180 0 1 {name=l27 lab=Z1}
C {lab_pin.sym} 930 240 0 0 {name=l28 lab=VCN}
C {lab_pin.sym} 1040 240 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 970 300 0 1 {name=l30 lab=b1}
C {lab_pin.sym} 930 360 0 0 {name=l31 lab=GNZ}
C {lab_pin.sym} 970 410 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1270 310 0 1 {name=l33 lab=Z1}
C {lab_pin.sym} 1230 360 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 1270 410 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1570 -50 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 1530 0 0 0 {name=l37 lab=GPZ}
C {lab_pin.sym} 1570 60 0 1 {name=l38 lab=a2}
C {lab_pin.sym} 1530 120 0 0 {name=l39 lab=VCP}
C {lab_pin.sym} 1640 120 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 1570 180 0 1 {name=l41 lab=Z2}
C {lab_pin.sym} 1530 240 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 1640 240 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1570 300 0 1 {name=l44 lab=b2}
C {lab_pin.sym} 1530 360 0 0 {name=l45 lab=GNZ}
C {lab_pin.sym} 1570 410 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1870 310 0 1 {name=l47 lab=Z2}
C {lab_pin.sym} 1830 360 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 1870 410 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2170 190 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 2130 240 0 0 {name=l51 lab=ENH}
C {lab_pin.sym} 2170 300 0 1 {name=l52 lab=ENB}
C {lab_pin.sym} 2130 360 0 0 {name=l53 lab=ENH}
C {lab_pin.sym} 2170 410 0 1 {name=l54 lab=VSS}
T {1.55uA} -26 12 0 1 0.24 0.24 {layer=10}
T {1.74V} 59.2 164 0 0 0.24 0.24 {layer=10}
T {6.22uA} 274 12 0 1 0.24 0.24 {layer=10}
T {1.55uA} 574 12 0 1 0.24 0.24 {layer=10}
T {0.45V} 697 164 0 0 0.24 0.24 {layer=10}
T {0.63uA} 924 12 0 1 0.24 0.24 {layer=10}
T {0.45V} 1009.2 174 0 0 0.24 0.24 {layer=10}
T {0.62uA} 924 372 0 1 0.24 0.24 {layer=10}
T {0.63uA} 1524 12 0 1 0.24 0.24 {layer=10}
T {1.08V} 1609.2 174 0 0 0.24 0.24 {layer=10}
T {0.62uA} 1524 372 0 1 0.24 0.24 {layer=10}
T {0.00V} 2221.8 294 0 0 0.24 0.24 {layer=10}
T {Z1NC: VDS 0.09 V < VDSsat 0.12 V
(gm/gds 7; Z2NC: 45)} 905 262 0 1 0.24 0.24 {layer=10}
T {RD, RZ, RF: VDS 0.33 V < VDSsat 0.46 V
(triode, all alike)} -100 -130 0 0 0.24 0.24 {layer=10}
T {RD: IR diode, 2u/8u in strong
inversion (DC only: match over
speed); RD, RZ, RF share one VDS} -100 230 0 0 0.24 0.24 {}
T {RZ: I_R = 4 x IR into Z1; cascode at
the same density as RDC so the ratio
holds} 200 230 0 0 0.24 0.24 {}
T {RF: replica, 1 x IR into R1REF
= 4*R1: V(VREF1) = I_R*R1} 490 230 0 0 0.24 0.24 {}
T {CV1: 1.7 pF on VREF1 (PMOS in accumulation, well on
VSS): VREF1 (300 kohm) must not follow lq_ota1's
common source; without it the loopgain bench reads
1.194 instead of 1.107 (before the
squarer's hysteresis; 1.084 now)} 420 480 0 0 0.24 0.24 {}
T {Z1P, Z1N: z1 = +iz into Z1; slaves equal to
the line devices, cascoded for a high Z1
resistance (R6 counts it). At Z1 = VREF1 = 0.45 V
the NMOS cascode Z1NC is at the edge of
saturation (VDS 0.09 V, VDSsat 0.12 V): z1's
NMOS side is 33 Mohm, set by the slave Z1N
below it, against R1 = 73.6 kohm; counted in
the loop gain as built} 830 480 0 0 0.24 0.24 {}
T {Z2P, Z2N: z2 = +iz into Z2 (C2
integrates it); cascoded: Rz2 ~180
Mohm (NMOS side 189 Mohm, PMOS
side 4 Gohm)} 1430 480 0 0 0.24 0.24 {}
T {K1, K2: kick switches, hold Z1, Z2 at
VSS while disabled} 1150 560 0 0 0.24 0.24 {}
T {IP, IN: ENH inverter on VDDA
for the kick switches} 2050 480 0 0 0.24 0.24 {}
