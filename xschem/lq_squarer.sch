v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lq_squarer} -700 -412 0 0 0.6 0.6 {}
T {lq_squarer -- continuous-time comparator on Z1 against VREF1, +-3 mV of hysteresis (L3, L4); output SQ on VDDD.
Ports: VDDA VSS VDDD INP INN IB VCP SQ (added port VCP for its tail cascode)
  INP = Z1 (+-58 mV around VREF1 = 0.45 V at tt, the osc bench), INN = VREF1. SQ falls when Z1 rises
  above VREF1 + 3.2 mV and rises when Z1 falls below VREF1 - 3.1 mV (either edge serves: the search counts periods).
Stage 1: PMOS pair, diode loads with a cross-coupled pair 1.1 times their width (hysteresis); stage 2: push-pull
  (a PMOS copy of o1, through N3 and the P3/P4 mirror, pulls cmp up against the NMOS copy of o2, N4)
  swinging VSS..VDDA; two hv inverters on VDDD make SQ:
  a VDDA-level gate on an inverter whose sources are on VDDD leaves the PMOS off (VGS > 0), the NMOS on.
Thresholds (tt, a 0.1 V triangle on Z1 over 100 us against VREF1 held at 0.45 V): +3.2 mV rising, -3.1 mV falling.
Budget (tt): IB 1.24 uA, tail 1.24 uA, stage 2 0.79 uA: 3.27 uA from VDDA.} -700 -352 0 0 0.28 0.28 {}
C {iopin.sym} -700 -40 0 0 {name=p1 lab=VDDA}
T {3.11V} -620 -46 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 -10 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 20 0 0 {name=p3 lab=VDDD}
T {1.20V} -620 14 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 50 0 0 {name=p4 lab=INP}
T {0.45V} -620 44 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 80 0 0 {name=p5 lab=INN}
T {0.45V} -620 74 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 110 0 0 {name=p6 lab=IB}
T {2.03V} -620 104 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 140 0 0 {name=p7 lab=VCP}
T {1.85V} -620 134 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 170 0 0 {name=p8 lab=SQ}
T {1.20V} -620 164 0 0 0.24 0.24 {layer=10}
T {Purple: DC operating point at tt, 3.3 V, 25 C, code 64,
Z1 held at VREF1 (the op bench).
Currents are drain currents of the device or array.} -740 220 0 0 0.22 0.22 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=B0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=B0C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 470 0 0 0 {name=T l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 470 120 0 0 {name=TC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 360 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 360 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 480 0 0 {name=L1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 480 0 0 {name=L2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 480 0 0 {name=L3 l=1u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 870 480 0 0 {name=L4 l=1u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 480 0 0 {name=N3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 360 0 0 {name=P3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 360 0 0 {name=P4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 480 0 0 {name=N4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 360 0 0 {name=I1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 480 0 0 {name=I1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 360 0 0 {name=I2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 480 0 0 {name=I2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=VDDA}
N 20 0 20 -30 {lab=VDDA}
N 20 30 20 60 {lab=b0}
N 20 60 20 90 {lab=b0}
N 20 120 90 120 {lab=VDDA}
N 20 150 20 170 {lab=IB}
N 490 -30 490 -50 {lab=VDDA}
N 490 0 490 -30 {lab=VDDA}
N 490 30 490 60 {lab=t0}
N 490 60 490 90 {lab=t0}
N 490 120 560 120 {lab=VDDA}
N 340 360 340 330 {lab=cs}
N 340 390 340 420 {lab=o1}
N 340 420 340 450 {lab=o1}
N 340 480 340 510 {lab=VSS}
N 340 510 340 530 {lab=VSS}
N 640 360 640 330 {lab=cs}
N 640 390 640 420 {lab=o2}
N 640 420 640 450 {lab=o2}
N 640 480 640 510 {lab=VSS}
N 640 510 640 530 {lab=VSS}
N 490 150 490 195 {lab=cs}
N 490 195 490 240 {lab=cs}
N 340 240 490 240 {lab=cs}
N 490 240 640 240 {lab=cs}
N 340 240 340 330 {lab=cs}
N 640 240 640 330 {lab=cs}
N 140 450 140 430 {lab=o1}
N 140 480 140 510 {lab=VSS}
N 140 510 140 530 {lab=VSS}
N 890 450 890 430 {lab=o2}
N 890 480 890 510 {lab=VSS}
N 890 510 890 530 {lab=VSS}
N 1170 330 1170 310 {lab=VDDA}
N 1170 360 1170 330 {lab=VDDA}
N 1170 390 1170 420 {lab=s1}
N 1170 420 1170 450 {lab=s1}
N 1170 480 1170 510 {lab=VSS}
N 1170 510 1170 530 {lab=VSS}
N 1470 330 1470 310 {lab=VDDA}
N 1470 360 1470 330 {lab=VDDA}
N 1470 390 1470 420 {lab=cmp}
N 1470 420 1470 450 {lab=cmp}
N 1470 480 1470 510 {lab=VSS}
N 1470 510 1470 530 {lab=VSS}
N 1770 330 1770 310 {lab=VDDD}
N 1770 360 1770 330 {lab=VDDD}
N 1770 390 1770 420 {lab=sqb}
N 1770 420 1770 450 {lab=sqb}
N 1770 480 1770 510 {lab=VSS}
N 1770 510 1770 530 {lab=VSS}
N 2070 330 2070 310 {lab=VDDD}
N 2070 360 2070 330 {lab=VDDD}
N 2070 390 2070 420 {lab=SQ}
N 2070 420 2070 450 {lab=SQ}
N 2070 480 2070 510 {lab=VSS}
N 2070 510 2070 530 {lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=b0}
C {lab_pin.sym} -20 120 0 0 {name=l4 lab=VCP}
C {lab_pin.sym} 90 120 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 490 -50 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 450 0 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 490 60 0 1 {name=l9 lab=t0}
C {lab_pin.sym} 450 120 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 560 120 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 300 360 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 340 420 0 1 {name=l13 lab=o1}
C {lab_pin.sym} 300 480 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 340 530 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 600 360 0 0 {name=l16 lab=INN}
C {lab_pin.sym} 640 420 0 1 {name=l17 lab=o2}
C {lab_pin.sym} 600 480 0 0 {name=l18 lab=o2}
C {lab_pin.sym} 640 530 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 490 195 0 1 {name=l20 lab=cs}
C {lab_pin.sym} 140 430 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 100 480 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 140 530 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 890 430 0 1 {name=l24 lab=o2}
C {lab_pin.sym} 850 480 0 0 {name=l25 lab=o1}
C {lab_pin.sym} 890 530 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1170 310 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1130 360 0 0 {name=l28 lab=s1}
C {lab_pin.sym} 1170 420 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 1130 480 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 1170 530 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1470 310 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 1430 360 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 1470 420 0 1 {name=l34 lab=cmp}
C {lab_pin.sym} 1430 480 0 0 {name=l35 lab=o2}
C {lab_pin.sym} 1470 530 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1770 310 0 1 {name=l37 lab=VDDD}
C {lab_pin.sym} 1730 360 0 0 {name=l38 lab=cmp}
C {lab_pin.sym} 1770 420 0 1 {name=l39 lab=sqb}
C {lab_pin.sym} 1730 480 0 0 {name=l40 lab=cmp}
C {lab_pin.sym} 1770 530 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2070 310 0 1 {name=l42 lab=VDDD}
C {lab_pin.sym} 2030 360 0 0 {name=l43 lab=sqb}
C {lab_pin.sym} 2070 420 0 1 {name=l44 lab=SQ}
C {lab_pin.sym} 2030 480 0 0 {name=l45 lab=sqb}
C {lab_pin.sym} 2070 530 0 1 {name=l46 lab=VSS}
T {1.24uA} -26 12 0 1 0.24 0.24 {layer=10}
T {2.03V} 59.2 164 0 0 0.24 0.24 {layer=10}
T {1.24uA} 444 12 0 1 0.24 0.24 {layer=10}
T {0.62uA} 294 372 0 1 0.24 0.24 {layer=10}
T {0.62V} 379.2 414 0 0 0.24 0.24 {layer=10}
T {0.30uA} 294 492 0 1 0.24 0.24 {layer=10}
T {0.62uA} 594 372 0 1 0.24 0.24 {layer=10}
T {0.62V} 679.2 414 0 0 0.24 0.24 {layer=10}
T {0.30uA} 594 492 0 1 0.24 0.24 {layer=10}
T {1.12V} 529.2 189 0 0 0.24 0.24 {layer=10}
T {0.32uA} 94 492 0 1 0.24 0.24 {layer=10}
T {0.32uA} 844 492 0 1 0.24 0.24 {layer=10}
T {2.39V} 1209.2 414 0 0 0.24 0.24 {layer=10}
T {0.39uA} 1124 492 0 1 0.24 0.24 {layer=10}
T {2.39V} 1521.8 414 0 0 0.24 0.24 {layer=10}
T {0.39uA} 1424 492 0 1 0.24 0.24 {layer=10}
T {0.00V} 1821.8 414 0 0 0.24 0.24 {layer=10}
T {1.20V} 2109.2 414 0 0 0.24 0.24 {layer=10}
T {B0: IB sunk by lq_bias into a cascoded
PMOS diode} -420 -60 0 0 0.24 0.24 {}
T {T: tail = IB} 600 -60 0 0 0.24 0.24 {}
T {M1, M2: input pair 8u/1u (moderate
inversion: gm/Id 17.5 /V), wells on cs} 200 600 0 0 0.24 0.24 {}
T {L1, L2 diodes; L3, L4 cross-coupled at 1.1 times
their width: positive feedback just past the diodes'
gm gives +-3 mV of hysteresis (triangle on Z1, tt);
at 0.3 (first cut) there was none, at 1.27 +-13 mV} 500 600 0 0 0.24 0.24 {}
T {N3, P3, P4, N4: second stage, push-pull to cmp
(VSS..VDDA): N3 copies o1 into the P3 diode and
P4 pulls cmp up; N4 copies o2 and pulls cmp down} 1050 600 0 0 0.24 0.24 {}
T {I1, I2: hv inverters on VDDD: SQ in the
1.2 V domain} 1650 600 0 0 0.24 0.24 {}
T {At this operating point INP = INN exactly (Z1 held at VREF1):
stage 1 sits balanced, so o1 = o2 and s1 = cmp.} 1050 150 0 0 0.24 0.24 {layer=10}
