v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lq_cdu} -700 -428 0 0 0.6 0.6 {}
T {lq_cdu -- current differencing unit: low-impedance inputs P and N, lines whose slaves carry +iz = ip - in.
Ports: VDDA VSS P GNZ GPZ VCP VCN
  P  : input ip (from lq_ota1 XP); an NMOS low-voltage-cascoded diode.
  GNZ: the N input itself (from lq_ota1 XN): the NMOS line of the N branch; its slaves sink in.
  GPZ: the PMOS line of the P branch (a copy of ip); its slaves source ip.
  A slave pair (PMOS on GPZ, NMOS on GNZ, each the size of the line device) delivers ip - in = iz.
Design equation: iz = ip - in; line currents It1/2 +- gm1*vz1 (0.62 uA +- 0.37 uA at tt, code 64: the osc bench).
Budget (tt): 0.63 uA (the GPZ branch); P and N carry lq_ota1's own current (0.62 uA each).
Lag (AC at the op point; pole = single-pole equivalent of the lag at 1 MHz): P ~320 MHz, N (GNZ) ~140 MHz,
  GPZ ~60 MHz (its 2u/0.5u diode drives four slaves: z1, z2 and the 4u/0.5u pair of lq_outmirror #2).
  z2 lags vz1 by 1.24 deg at 1 MHz, 0.78 deg of it past lq_ota1's drains; common to z2 and Io2, so it cancels
  in the phase; it adds w*C1*R1*sin(lag) ~ 0.04 to the loop gain (w*C1*R1 = 1.96 at 1 MHz).
Operating point (tt): V(P) = V(GNZ) = 0.66 V, V(GPZ) = VDDA - 0.67 V.} -700 -368 0 0 0.28 0.28 {}
C {iopin.sym} -700 -40 0 0 {name=p1 lab=VDDA}
T {3.11V} -620 -46 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 -10 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 20 0 0 {name=p3 lab=P}
T {0.66V} -620 14 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 50 0 0 {name=p4 lab=GNZ}
T {0.66V} -620 44 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 80 0 0 {name=p5 lab=GPZ}
T {2.43V} -620 74 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 110 0 0 {name=p6 lab=VCP}
T {1.85V} -620 104 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 140 0 0 {name=p7 lab=VCN}
T {1.11V} -620 134 0 0 0.24 0.24 {layer=10}
T {Purple: DC operating point at tt, 3.3 V, 25 C, code 64,
Z1 held at VREF1 (the op bench).
Currents are drain currents of the device or array.} -740 190 0 0 0.22 0.22 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MP1C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 360 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MP2C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPZ l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=MPZC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=MN1C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 210 20 190 {lab=P}
N 20 240 90 240 {lab=VSS}
N 20 270 20 300 {lab=p1}
N 20 300 20 330 {lab=p1}
N 20 360 20 390 {lab=VSS}
N 20 390 20 410 {lab=VSS}
N 320 -30 320 -50 {lab=VDDA}
N 320 0 320 -30 {lab=VDDA}
N 320 30 320 60 {lab=p3}
N 320 60 320 90 {lab=p3}
N 320 120 390 120 {lab=VDDA}
N 320 150 320 180 {lab=GPZ}
N 320 180 320 210 {lab=GPZ}
N 320 240 390 240 {lab=VSS}
N 320 270 320 300 {lab=p2}
N 320 300 320 330 {lab=p2}
N 320 360 320 390 {lab=VSS}
N 320 390 320 410 {lab=VSS}
N 620 210 620 190 {lab=GNZ}
N 620 240 690 240 {lab=VSS}
N 620 270 620 300 {lab=n1}
N 620 300 620 330 {lab=n1}
N 620 360 620 390 {lab=VSS}
N 620 390 620 410 {lab=VSS}
C {lab_pin.sym} 20 190 0 1 {name=l1 lab=P}
C {lab_pin.sym} -20 240 0 0 {name=l2 lab=VCN}
C {lab_pin.sym} 90 240 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=p1}
C {lab_pin.sym} -20 360 0 0 {name=l5 lab=P}
C {lab_pin.sym} 20 410 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=GPZ}
C {lab_pin.sym} 320 60 0 1 {name=l9 lab=p3}
C {lab_pin.sym} 280 120 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 390 120 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 320 180 0 1 {name=l12 lab=GPZ}
C {lab_pin.sym} 280 240 0 0 {name=l13 lab=VCN}
C {lab_pin.sym} 390 240 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l15 lab=p2}
C {lab_pin.sym} 280 360 0 0 {name=l16 lab=P}
C {lab_pin.sym} 320 410 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 190 0 1 {name=l18 lab=GNZ}
C {lab_pin.sym} 580 240 0 0 {name=l19 lab=VCN}
C {lab_pin.sym} 690 240 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 580 360 0 0 {name=l22 lab=GNZ}
C {lab_pin.sym} 620 410 0 1 {name=l23 lab=VSS}
T {0.66V} 46.6 184 0 0 0.24 0.24 {layer=10}
T {0.62uA} -26 372 0 1 0.24 0.24 {layer=10}
T {0.63uA} 274 12 0 1 0.24 0.24 {layer=10}
T {2.43V} 371.8 174 0 0 0.24 0.24 {layer=10}
T {0.63uA} 274 372 0 1 0.24 0.24 {layer=10}
T {0.66V} 671.8 184 0 0 0.24 0.24 {layer=10}
T {0.62uA} 574 372 0 1 0.24 0.24 {layer=10}
T {MPZ, MPZC: GPZ line, the PMOS diode of the P
branch, 2u/0.5u (line device: z-stage slaves
are equal, output-cell slaves twice its
size)} 430 -60 0 0 0.24 0.24 {}
T {MP1, MP1C: P diode, 1u/0.5u: small gate
and drain area for a fast P node;
cascoded (VCN) like its slaves so the
copy ratio holds} -330 470 0 0 0.24 0.24 {}
T {MP2, MP2C: slave of P, feeds ip into the
PMOS line} 0 470 0 0 0.24 0.24 {}
T {MN1, MN1C: N diode = GNZ line, 1u/0.5u
like the P diode} 330 470 0 0 0.24 0.24 {}
