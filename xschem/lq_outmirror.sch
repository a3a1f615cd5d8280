v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lq_outmirror} -700 -412 0 0 0.6 0.6 {}
T {lq_outmirror -- output cell, used for both outputs: unit slaves of a line pair, a fixed-bias x k stage, cascoded push-pull.
Ports: VDDA VSS GP GN VCP VCN IB OUT (added port IB: the cell's own fixed bias)
  D = I(GP) - I(GN): PMOS unit slaves of GP source I(GP) into X and Y, NMOS unit slaves of GN sink I(GN)
  from X and Y. X (NMOS diode) carries Ib + D, Y (PMOS diode) carries Ib - D; NMOS x k on X sinks
  k*(Ib + D), PMOS x k on Y sources k*(Ib - D): OUT = -2*k*D, k = 5. The line bias cancels before the
  x k stage, so its poles sit at the fixed Ib, the same in both cells whatever the trim code (review case 2).
  The cell inverts; both outputs invert alike, so Io2 still leads Io1 by +90 deg.
Budget (tt): Ib = 2.79 uA (IB from lq_bias); from VDDA 3*Ib (B0, B1, B2) + 2*I(GP) (SPX, SPY) + (1 + k)*(Ib - D)
  (YD, YO): 31.0 uA (#1), 28.6 uA (#2).
Lag: X, Y poles ~ 300 MHz: 0.41 deg (#1), 0.39 deg (#2) from the slaves' currents to OUT at 1 MHz (AC at the op point).
Operating point (tt): V(X) = 0.70 V, V(Y) = VDDA - 0.74 V, OUT held at 1.65 V (the op bench; 2 kohm to 1.65 V in the osc bench).
  DC out of OUT there: -0.07 uA (#1), +1.64 uA (#2): in #2 the NMOS slaves of GNZ carry 2.17 x the line, the PMOS
  slaves of GPZ 1.91 x, so D = -0.15 uA with no signal.} -700 -352 0 0 0.28 0.28 {}
C {iopin.sym} -700 -40 0 0 {name=p1 lab=VDDA}
T {3.11V} -620 -46 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 -10 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 20 0 0 {name=p3 lab=GP}
T {2.37|2.43V} -620 14 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 50 0 0 {name=p4 lab=GN}
T {0.70|0.66V} -620 44 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 80 0 0 {name=p5 lab=VCP}
T {1.85V} -620 74 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 110 0 0 {name=p6 lab=VCN}
T {1.11V} -620 104 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 140 0 0 {name=p7 lab=IB}
T {2.00V} -620 134 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 170 0 0 {name=p8 lab=OUT}
T {1.65V; -0.07|+1.64uA out} -620 164 0 0 0.24 0.24 {layer=10}
T {Purple: DC operating point at tt, 3.3 V, 25 C, code 64,
Z1 held at VREF1 (the op bench).
Currents are drain currents of the device or array.
Two values a|b: cell #1 (XOUT1, +gm2 lines) | #2 (XOUT2, CDU lines).} -740 220 0 0 0.22 0.22 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=B0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=B0C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=B1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=B1C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=B2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=B2C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 360 0 0 {name=B3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=B3C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 360 0 0 {name=B4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 240 0 0 {name=B4C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=SPX l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 120 0 0 {name=SPXC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=SPY l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=SPYC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 360 0 0 {name=SNX l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=SNXC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 360 0 0 {name=SNY l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=SNYC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=XD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=XDC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 360 0 0 {name=XO l=0.5u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=XOC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=YD l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 120 0 0 {name=YDC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=YO l=0.5u w=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 120 0 0 {name=YOC l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=VDDA}
N 20 0 20 -30 {lab=VDDA}
N 20 30 20 60 {lab=b0}
N 20 60 20 90 {lab=b0}
N 20 120 90 120 {lab=VDDA}
N 20 150 20 170 {lab=IB}
N 320 -30 320 -50 {lab=VDDA}
N 320 0 320 -30 {lab=VDDA}
N 320 30 320 60 {lab=b2}
N 320 60 320 90 {lab=b2}
N 320 120 390 120 {lab=VDDA}
N 320 150 320 180 {lab=nb}
N 320 180 320 210 {lab=nb}
N 320 240 390 240 {lab=VSS}
N 320 270 320 300 {lab=b3}
N 320 300 320 330 {lab=b3}
N 320 360 320 390 {lab=VSS}
N 320 390 320 410 {lab=VSS}
N 620 -30 620 -50 {lab=VDDA}
N 620 0 620 -30 {lab=VDDA}
N 620 30 620 60 {lab=b1}
N 620 60 620 90 {lab=b1}
N 620 120 690 120 {lab=VDDA}
N 620 150 620 180 {lab=X}
N 620 180 620 210 {lab=X}
N 620 240 690 240 {lab=VSS}
N 620 270 620 300 {lab=x1}
N 620 300 620 330 {lab=x1}
N 620 360 620 390 {lab=VSS}
N 620 390 620 410 {lab=VSS}
N 920 -30 920 -50 {lab=VDDA}
N 920 0 920 -30 {lab=VDDA}
N 920 30 920 60 {lab=c1}
N 920 60 920 90 {lab=c1}
N 920 120 990 120 {lab=VDDA}
N 920 150 920 180 {lab=X}
N 920 180 920 210 {lab=X}
N 920 240 990 240 {lab=VSS}
N 920 270 920 300 {lab=c3}
N 920 300 920 330 {lab=c3}
N 920 360 920 390 {lab=VSS}
N 920 390 920 410 {lab=VSS}
N 1220 -30 1220 -50 {lab=VDDA}
N 1220 0 1220 -30 {lab=VDDA}
N 1220 30 1220 60 {lab=c2}
N 1220 60 1220 90 {lab=c2}
N 1220 120 1290 120 {lab=VDDA}
N 1220 150 1220 180 {lab=Y}
N 1220 180 1220 210 {lab=Y}
N 1220 240 1290 240 {lab=VSS}
N 1220 270 1220 300 {lab=c4}
N 1220 300 1220 330 {lab=c4}
N 1220 360 1220 390 {lab=VSS}
N 1220 390 1220 410 {lab=VSS}
N 1520 -30 1520 -50 {lab=VDDA}
N 1520 0 1520 -30 {lab=VDDA}
N 1520 30 1520 60 {lab=y1}
N 1520 60 1520 90 {lab=y1}
N 1520 120 1590 120 {lab=VDDA}
N 1520 150 1520 180 {lab=Y}
N 1520 180 1520 210 {lab=Y}
N 1520 240 1590 240 {lab=VSS}
N 1520 270 1520 300 {lab=b4}
N 1520 300 1520 330 {lab=b4}
N 1520 360 1520 390 {lab=VSS}
N 1520 390 1520 410 {lab=VSS}
N 1820 -30 1820 -50 {lab=VDDA}
N 1820 0 1820 -30 {lab=VDDA}
N 1820 30 1820 60 {lab=y2}
N 1820 60 1820 90 {lab=y2}
N 1820 120 1890 120 {lab=VDDA}
N 1820 150 1820 180 {lab=OUT}
N 1820 180 1820 210 {lab=OUT}
N 1820 240 1890 240 {lab=VSS}
N 1820 270 1820 300 {lab=x2}
N 1820 300 1820 330 {lab=x2}
N 1820 360 1820 390 {lab=VSS}
N 1820 390 1820 410 {lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=b0}
C {lab_pin.sym} -20 120 0 0 {name=l4 lab=VCP}
C {lab_pin.sym} 90 120 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=IB}
C {lab_pin.sym} 320 -50 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=IB}
C {lab_pin.sym} 320 60 0 1 {name=l9 lab=b2}
C {lab_pin.sym} 280 120 0 0 {name=l10 lab=VCP}
C {lab_pin.sym} 390 120 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 320 180 0 1 {name=l12 lab=nb}
C {lab_pin.sym} 280 240 0 0 {name=l13 lab=VCN}
C {lab_pin.sym} 390 240 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l15 lab=b3}
C {lab_pin.sym} 280 360 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 320 410 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=IB}
C {lab_pin.sym} 620 60 0 1 {name=l20 lab=b1}
C {lab_pin.sym} 580 120 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 690 120 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 620 180 0 1 {name=l23 lab=X}
C {lab_pin.sym} 580 240 0 0 {name=l24 lab=VCN}
C {lab_pin.sym} 690 240 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l26 lab=x1}
C {lab_pin.sym} 580 360 0 0 {name=l27 lab=X}
C {lab_pin.sym} 620 410 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 920 -50 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 920 60 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 880 120 0 0 {name=l32 lab=VCP}
C {lab_pin.sym} 990 120 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 920 180 0 1 {name=l34 lab=X}
C {lab_pin.sym} 880 240 0 0 {name=l35 lab=VCN}
C {lab_pin.sym} 990 240 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l37 lab=c3}
C {lab_pin.sym} 880 360 0 0 {name=l38 lab=GN}
C {lab_pin.sym} 920 410 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=GP}
C {lab_pin.sym} 1220 60 0 1 {name=l42 lab=c2}
C {lab_pin.sym} 1180 120 0 0 {name=l43 lab=VCP}
C {lab_pin.sym} 1290 120 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 1220 180 0 1 {name=l45 lab=Y}
C {lab_pin.sym} 1180 240 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 1290 240 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=c4}
C {lab_pin.sym} 1180 360 0 0 {name=l49 lab=GN}
C {lab_pin.sym} 1220 410 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1520 -50 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l52 lab=Y}
C {lab_pin.sym} 1520 60 0 1 {name=l53 lab=y1}
C {lab_pin.sym} 1480 120 0 0 {name=l54 lab=VCP}
C {lab_pin.sym} 1590 120 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1520 180 0 1 {name=l56 lab=Y}
C {lab_pin.sym} 1480 240 0 0 {name=l57 lab=VCN}
C {lab_pin.sym} 1590 240 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l59 lab=b4}
C {lab_pin.sym} 1480 360 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 1520 410 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1820 -50 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l63 lab=Y}
C {lab_pin.sym} 1820 60 0 1 {name=l64 lab=y2}
C {lab_pin.sym} 1780 120 0 0 {name=l65 lab=VCP}
C {lab_pin.sym} 1890 120 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 1820 180 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 1780 240 0 0 {name=l68 lab=VCN}
C {lab_pin.sym} 1890 240 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l70 lab=x2}
C {lab_pin.sym} 1780 360 0 0 {name=l71 lab=X}
C {lab_pin.sym} 1820 410 0 1 {name=l72 lab=VSS}
T {2.79uA} -26 12 0 1 0.24 0.24 {layer=10}
T {2.00V} 59.2 164 0 0 0.24 0.24 {layer=10}
T {2.80uA} 274 12 0 1 0.24 0.24 {layer=10}
T {0.95V} 359.2 174 0 0 0.24 0.24 {layer=10}
T {2.80uA} 574 12 0 1 0.24 0.24 {layer=10}
T {0.70V} 646.6 174 0 0 0.24 0.24 {layer=10}
T {2.83|2.65uA} 574 372 0 1 0.24 0.24 {layer=10}
T {2.86|1.20uA} 874 12 0 1 0.24 0.24 {layer=10}
T {0.70V} 946.6 174 0 0 0.24 0.24 {layer=10}
T {2.82|1.35uA} 874 372 0 1 0.24 0.24 {layer=10}
T {2.86|1.20uA} 1174 12 0 1 0.24 0.24 {layer=10}
T {2.37|2.36V} 1246.6 174 0 0 0.24 0.24 {layer=10}
T {2.86|1.36uA} 1174 372 0 1 0.24 0.24 {layer=10}
T {2.81|2.97uA} 1474 12 0 1 0.24 0.24 {layer=10}
T {2.37|2.36V} 1546.6 174 0 0 0.24 0.24 {layer=10}
T {2.81uA} 1474 372 0 1 0.24 0.24 {layer=10}
T {14.05|14.86uA} 1774 12 0 1 0.24 0.24 {layer=10}
T {1.65V} 1871.8 174 0 0 0.24 0.24 {layer=10}
T {14.11|13.22uA} 1774 372 0 1 0.24 0.24 {layer=10}
T {B0: IB sunk by lq_bias into a
cascoded PMOS diode, 4u/4u (DC,
strong inversion)} -100 230 0 0 0.24 0.24 {}
T {B2..B4: Ib turned into an NMOS
sink of Ib from Y} -100 480 0 0 0.24 0.24 {}
T {B1: Ib into X} 180 480 0 0 0.24 0.24 {}
T {XD: X diode 2u/0.5u (small gates: the x
k node has 1 + k units); XO: k = 5 units
sink k*(Ib + D) from OUT} 420 480 0 0 0.24 0.24 {}
T {SPX, SPY: PMOS unit slaves of GP
(4u/0.5u, equal to lq_ota2's GPO diode,
twice lq_cdu's GPZ diode) into X and Y} 760 480 0 0 0.24 0.24 {}
T {SNX, SNY: NMOS unit slaves of GN
(2u/0.5u) from X and Y} 1060 480 0 0 0.24 0.24 {}
T {YD: Y diode 4u/0.5u; YO: k = 5 units
source k*(Ib - D) into OUT} 1330 480 0 0 0.24 0.24 {}
