v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lq_ota1} -700 -356 0 0 0.6 0.6 {}
T {lq_ota1 -- gm1 of the MO-CCCDTA: a PMOS pair in weak inversion whose drains are the outputs.
Ports: VDDA VSS INP INN XP XN IB VCP
  INP = Z1, INN = VREF1; XP -> P of lq_cdu (+gm1*vz1 + It1/2), XN -> N/GNZ of lq_cdu (-gm1*vz1 + It1/2).
Design equation: iz = ip - in = It1*tanh(vz1/(2*n*UT)); small signal iz = 2*gm1*vz1 with
  2*gm1 = It1/(2*n*UT) (per-device gm). The pair device is the bias block's unit device at the same
  current density, so gm1 = a1/Rb (constant gm) and 2*gm1*R1 is a ratio of rppd resistors.
Budget (tt): It1 = 2*IB = 1.24 uA, 2*gm1 = 14.7 uS (gm/Id 23.6 /V), 2*gm1*R1 = 1.08 with R1 = 73.6 kohm
  (1.084 as built, counting every conductance and lag on Z1: the loopgain bench in CI); 1.86 uA from VDDA with IB.
Operating point (tt, 3.3 V): V(CS) = 1.00 V, V(XP) = V(XN) = 0.66 V.} -700 -296 0 0 0.28 0.28 {}
C {iopin.sym} -700 -40 0 0 {name=p1 lab=VDDA}
T {3.11V} -620 -46 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 -10 0 0 {name=p2 lab=VSS}
T {VSS: no device; the pair's wells are on CS
and the tail is on VDDA} -560 -22 0 0 0.22 0.22 {}
C {ipin.sym} -700 20 0 0 {name=p3 lab=INP}
T {0.45V} -620 14 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 50 0 0 {name=p4 lab=INN}
T {0.45V} -620 44 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 80 0 0 {name=p5 lab=XP}
T {0.66V} -620 74 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 110 0 0 {name=p6 lab=XN}
T {0.66V} -620 104 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 140 0 0 {name=p7 lab=IB}
T {2.15V} -620 134 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 170 0 0 {name=p8 lab=VCP}
T {1.85V} -620 164 0 0 0.24 0.24 {layer=10}
T {Purple: DC operating point at tt, 3.3 V, 25 C, code 64,
Z1 held at VREF1 (the op bench).
Currents are drain currents of the device or array.} -740 220 0 0 0.22 0.22 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MBC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MT l=8u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=MTC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 360 0 0 {name=M1 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 360 0 0 {name=M2 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=VDDA}
N 20 0 20 -30 {lab=VDDA}
N 20 30 20 60 {lab=b1}
N 20 60 20 90 {lab=b1}
N 20 120 90 120 {lab=VDDA}
N 20 150 20 170 {lab=IB}
N 320 -30 320 -50 {lab=VDDA}
N 320 0 320 -30 {lab=VDDA}
N 320 30 320 60 {lab=t1}
N 320 60 320 90 {lab=t1}
N 320 120 390 120 {lab=VDDA}
N 170 360 170 330 {lab=CS}
N 170 390 170 410 {lab=XN}
N 470 360 470 330 {lab=CS}
N 470 390 470 410 {lab=XP}
N 320 150 320 195 {lab=CS}
N 320 195 320 240 {lab=CS}
N 170 240 320 240 {lab=CS}
N 320 240 470 240 {lab=CS}
N 170 240 170 330 {lab=CS}
N 470 240 470 330 {lab=CS}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=b1}
C {lab_pin.sym} -20 120 0 0 {name=l4 lab=VCP}
C {lab_pin.sym} 90 120 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 320 60 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 280 120 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 390 120 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 130 360 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 170 410 0 1 {name=l13 lab=XN}
C {lab_pin.sym} 430 360 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 470 410 0 1 {name=l15 lab=XP}
C {lab_pin.sym} 320 195 0 1 {name=l16 lab=CS}
T {0.62uA} -26 12 0 1 0.24 0.24 {layer=10}
T {1.24uA} 274 12 0 1 0.24 0.24 {layer=10}
T {0.62uA gm/Id 23.6/V} 124 372 0 1 0.24 0.24 {layer=10}
T {0.62uA gm/Id 23.6/V} 424 372 0 1 0.24 0.24 {layer=10}
T {1.00V} 359.2 189 0 0 0.24 0.24 {layer=10}
T {MB, MBC: IB sunk by lq_bias (0.62 uA)
into a low-voltage-cascoded PMOS diode;
L = 8u: strong inversion (gm/Id ~ 6) so
the tail copy matches to ~1 %} -420 40 0 0 0.24 0.24 {}
T {MT, MTC: tail = 2 x IB = 1.24 uA, cascoded
against VDDA ripple (pushing) and Z1 swing} 430 -60 0 0 0.24 0.24 {}
T {M1, M2: input pair = lq_bias unit device (24u/0.5u at 0.62 uA): weak
inversion, gm/Id 23.6 /V; wells on CS (no body effect); small L keeps the
drain capacitance on P and N low (CDU lag)} 60 460 0 0 0.24 0.24 {}
