v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lq_squarer} -700 -560 0 0 0.6 0.6 {}
T {lq_squarer -- SQ from Z1 against Z1's own mean: a folded preamplifier whose second input (VM) a slow loop holds at
the level where the preamplifier's two currents balance on average, then a comparator and the VDDD output stage.
Ports: VDDA VSS VDDD INP INN IB VCP VCN ENH SQ (VCN and ENH added for the fold's cascodes and VM's reset)
  INP = Z1, INN = VREF1 (VM's level while EN is low), IB: sunk by lq_bias (1.24 uA at tt). SQ high while Z1 is below
  VM; one rising edge a period of the oscillation (the trim search counts 16 of them).
Why: Z1's DC level is set by the loop (iz = 0 at DC: OTA1's offset and the copies' DC errors over 2*gm1), 20.8 mV
  sigma from VREF1 under mismatch; a threshold at VREF1 left SQ stuck in parts whose swing is smaller than that.
Design equations: stage 1 folded, I_t = 1.24 uA, loads I_f - I_1 = 0.62 uA each, gain G1 = gm_M/gm_L ~ 3.
  VM loop: i(VM) = k*(I_L1 - I_L2) = k*(I_2 - I_1), k = 1/16 (K1, K2 against L1, L2): VM settles where
  I_1 = I_2 on average, i.e. at Z1's mean plus M1/M2's offset; the high-pass corner k*gm_M/(2*pi*CM) ~ 250 kHz
  (Z1's fundamental passes: 0.3 to 1.3 MHz), VM slews at k*I_L/CM ~ 0.1 V/us from INN after EN.
  Decision: stage 2 (Q1, Q2) compares the same o1, o2 that K1, K2 balance, so M1/M2's, the fold's and the loads'
  offsets cancel; left: K1/K2, N5/N6, Q1/Q2, N3/N4 over G1: block run, 200 samples: the threshold 0 to 6 mV, sigma 1.36 mV.
  No hysteresis: a dead part (Z1 flat) leaves o1 - o2 at the K1/Q1 offsets, and SQ still; no loop runs from SQ back.
Budget (tt): 1.24 bias + 1.24 tail + 1.24 fold bias + 1.24 loads + 2.06 stage 2 + 0.08 loop = 7.1 uA from VDDA (op bench).} -700 -500 0 0 0.28 0.28 {}
C {iopin.sym} -700 40 0 0 {name=p1 lab=VDDA}
T {3.10V} -620 34 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 100 0 0 {name=p3 lab=VDDD}
T {1.20V} -620 94 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 130 0 0 {name=p4 lab=INP}
T {0.45V (Z1)} -620 124 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 160 0 0 {name=p5 lab=INN}
T {0.45V} -620 154 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 190 0 0 {name=p6 lab=IB}
T {2.02V} -620 184 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 220 0 0 {name=p7 lab=VCP}
T {1.85V} -620 214 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 250 0 0 {name=p8 lab=VCN}
T {1.11V} -620 244 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 280 0 0 {name=p9 lab=ENH}
T {3.10V} -620 274 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 310 0 0 {name=p10 lab=SQ}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=B0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 20 50 {lab=b0}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=b0}
N -20 0 -40 0 {lab=IB}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=IB}
N 20 -30 20 -50 {lab=VDDA}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VDDA}
N 20 0 50 0 {lab=VDDA}
C {lab_pin.sym} 50 0 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=B0C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 150 20 170 {lab=IB}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=IB}
N -20 120 -40 120 {lab=VCP}
C {lab_pin.sym} -40 120 0 0 {name=l6 lab=VCP}
N 20 90 20 70 {lab=b0}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=b0}
N 20 120 50 120 {lab=VDDA}
C {lab_pin.sym} 50 120 0 1 {name=l8 lab=VDDA}
T {1.24uA} 30 160 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=T l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 30 320 50 {lab=t0}
C {lab_pin.sym} 320 50 0 1 {name=l9 lab=t0}
N 280 0 260 0 {lab=IB}
C {lab_pin.sym} 260 0 0 0 {name=l10 lab=IB}
N 320 -30 320 -50 {lab=VDDA}
C {lab_pin.sym} 320 -50 0 1 {name=l11 lab=VDDA}
N 320 0 350 0 {lab=VDDA}
C {lab_pin.sym} 350 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=TC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 150 320 170 {lab=cs}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=cs}
N 280 120 260 120 {lab=VCP}
C {lab_pin.sym} 260 120 0 0 {name=l14 lab=VCP}
N 320 90 320 70 {lab=t0}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=t0}
N 320 120 350 120 {lab=VDDA}
C {lab_pin.sym} 350 120 0 1 {name=l16 lab=VDDA}
T {1.24uA} 330 160 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 330 220 350 {lab=f1}
C {lab_pin.sym} 220 350 0 1 {name=l17 lab=f1}
N 180 300 160 300 {lab=INP}
C {lab_pin.sym} 160 300 0 0 {name=l18 lab=INP}
N 220 270 220 250 {lab=cs}
C {lab_pin.sym} 220 250 0 1 {name=l19 lab=cs}
N 220 300 250 300 {lab=cs}
C {lab_pin.sym} 250 300 0 1 {name=l20 lab=cs}
T {1.12V} 230 250 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 300 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 330 470 350 {lab=f2}
C {lab_pin.sym} 470 350 0 1 {name=l21 lab=f2}
N 430 300 410 300 {lab=VM}
C {lab_pin.sym} 410 300 0 0 {name=l22 lab=VM}
N 470 270 470 250 {lab=cs}
C {lab_pin.sym} 470 250 0 1 {name=l23 lab=cs}
N 470 300 500 300 {lab=cs}
C {lab_pin.sym} 500 300 0 1 {name=l24 lab=cs}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=BQ l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 30 720 50 {lab=bq}
C {lab_pin.sym} 720 50 0 1 {name=l25 lab=bq}
N 680 0 660 0 {lab=IB}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=IB}
N 720 -30 720 -50 {lab=VDDA}
C {lab_pin.sym} 720 -50 0 1 {name=l27 lab=VDDA}
N 720 0 750 0 {lab=VDDA}
C {lab_pin.sym} 750 0 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 120 0 0 {name=BQC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 150 720 170 {lab=bn}
C {lab_pin.sym} 720 170 0 1 {name=l29 lab=bn}
N 680 120 660 120 {lab=VCP}
C {lab_pin.sym} 660 120 0 0 {name=l30 lab=VCP}
N 720 90 720 70 {lab=bq}
C {lab_pin.sym} 720 70 0 1 {name=l31 lab=bq}
N 720 120 750 120 {lab=VDDA}
C {lab_pin.sym} 750 120 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 480 0 0 {name=BN l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 450 720 430 {lab=bn}
C {lab_pin.sym} 720 430 0 1 {name=l33 lab=bn}
N 680 480 660 480 {lab=bn}
C {lab_pin.sym} 660 480 0 0 {name=l34 lab=bn}
N 720 510 720 530 {lab=VSS}
C {lab_pin.sym} 720 530 0 1 {name=l35 lab=VSS}
N 720 480 750 480 {lab=VSS}
C {lab_pin.sym} 750 480 0 1 {name=l36 lab=VSS}
T {0.92V} 730 430 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=F1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 450 220 430 {lab=f1}
C {lab_pin.sym} 220 430 0 1 {name=l37 lab=f1}
N 180 480 160 480 {lab=bn}
C {lab_pin.sym} 160 480 0 0 {name=l38 lab=bn}
N 220 510 220 530 {lab=VSS}
C {lab_pin.sym} 220 530 0 1 {name=l39 lab=VSS}
N 220 480 250 480 {lab=VSS}
C {lab_pin.sym} 250 480 0 1 {name=l40 lab=VSS}
T {0.37V} 230 430 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 480 0 0 {name=F2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 470 450 470 430 {lab=f2}
C {lab_pin.sym} 470 430 0 1 {name=l41 lab=f2}
N 430 480 410 480 {lab=bn}
C {lab_pin.sym} 410 480 0 0 {name=l42 lab=bn}
N 470 510 470 530 {lab=VSS}
C {lab_pin.sym} 470 530 0 1 {name=l43 lab=VSS}
N 470 480 500 480 {lab=VSS}
C {lab_pin.sym} 500 480 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 0 {name=C1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 630 220 610 {lab=o1}
C {lab_pin.sym} 220 610 0 1 {name=l45 lab=o1}
N 180 660 160 660 {lab=VCN}
C {lab_pin.sym} 160 660 0 0 {name=l46 lab=VCN}
N 220 690 220 710 {lab=f1}
C {lab_pin.sym} 220 710 0 1 {name=l47 lab=f1}
N 220 660 250 660 {lab=VSS}
C {lab_pin.sym} 250 660 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 660 0 0 {name=C2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 470 630 470 610 {lab=o2}
C {lab_pin.sym} 470 610 0 1 {name=l49 lab=o2}
N 430 660 410 660 {lab=VCN}
C {lab_pin.sym} 410 660 0 0 {name=l50 lab=VCN}
N 470 690 470 710 {lab=f2}
C {lab_pin.sym} 470 710 0 1 {name=l51 lab=f2}
N 470 660 500 660 {lab=VSS}
C {lab_pin.sym} 500 660 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 840 0 0 {name=L1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 870 220 890 {lab=o1}
C {lab_pin.sym} 220 890 0 1 {name=l53 lab=o1}
N 180 840 160 840 {lab=o1}
C {lab_pin.sym} 160 840 0 0 {name=l54 lab=o1}
N 220 810 220 790 {lab=VDDA}
C {lab_pin.sym} 220 790 0 1 {name=l55 lab=VDDA}
N 220 840 250 840 {lab=VDDA}
C {lab_pin.sym} 250 840 0 1 {name=l56 lab=VDDA}
T {2.03V, 0.62uA} 230 880 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 840 0 0 {name=L2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 870 470 890 {lab=o2}
C {lab_pin.sym} 470 890 0 1 {name=l57 lab=o2}
N 430 840 410 840 {lab=o2}
C {lab_pin.sym} 410 840 0 0 {name=l58 lab=o2}
N 470 810 470 790 {lab=VDDA}
C {lab_pin.sym} 470 790 0 1 {name=l59 lab=VDDA}
N 470 840 500 840 {lab=VDDA}
C {lab_pin.sym} 500 840 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=K1 l=64u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 330 1020 350 {lab=VM}
C {lab_pin.sym} 1020 350 0 1 {name=l61 lab=VM}
N 980 300 960 300 {lab=o1}
C {lab_pin.sym} 960 300 0 0 {name=l62 lab=o1}
N 1020 270 1020 250 {lab=VDDA}
C {lab_pin.sym} 1020 250 0 1 {name=l63 lab=VDDA}
N 1020 300 1050 300 {lab=VDDA}
C {lab_pin.sym} 1050 300 0 1 {name=l64 lab=VDDA}
T {38nA} 1030 340 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 300 0 0 {name=K2 l=64u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1270 330 1270 350 {lab=nk}
C {lab_pin.sym} 1270 350 0 1 {name=l65 lab=nk}
N 1230 300 1210 300 {lab=o2}
C {lab_pin.sym} 1210 300 0 0 {name=l66 lab=o2}
N 1270 270 1270 250 {lab=VDDA}
C {lab_pin.sym} 1270 250 0 1 {name=l67 lab=VDDA}
N 1270 300 1300 300 {lab=VDDA}
C {lab_pin.sym} 1300 300 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 480 0 0 {name=N5 l=48u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1270 450 1270 430 {lab=nk}
C {lab_pin.sym} 1270 430 0 1 {name=l69 lab=nk}
N 1230 480 1210 480 {lab=nk}
C {lab_pin.sym} 1210 480 0 0 {name=l70 lab=nk}
N 1270 510 1270 530 {lab=VSS}
C {lab_pin.sym} 1270 530 0 1 {name=l71 lab=VSS}
N 1270 480 1300 480 {lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 480 0 0 {name=N6 l=48u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 450 1020 430 {lab=VM}
C {lab_pin.sym} 1020 430 0 1 {name=l73 lab=VM}
N 980 480 960 480 {lab=nk}
C {lab_pin.sym} 960 480 0 0 {name=l74 lab=nk}
N 1020 510 1020 530 {lab=VSS}
C {lab_pin.sym} 1020 530 0 1 {name=l75 lab=VSS}
N 1020 480 1050 480 {lab=VSS}
C {lab_pin.sym} 1050 480 0 1 {name=l76 lab=VSS}
T {0.452V} 1030 430 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/cap_cmim.sym} 1500 480 0 0 {name=CM model=cap_cmim w=17.5u l=17.5u m=1 spiceprefix=X}
N 1500 450 1500 430 {lab=VM}
C {lab_pin.sym} 1500 430 0 1 {name=l77 lab=VM}
N 1500 510 1500 530 {lab=VSS}
C {lab_pin.sym} 1500 530 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 660 0 0 {name=RS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 630 1020 610 {lab=VM}
C {lab_pin.sym} 1020 610 0 1 {name=l79 lab=VM}
N 980 660 960 660 {lab=ENB}
C {lab_pin.sym} 960 660 0 0 {name=l80 lab=ENB}
N 1020 690 1020 710 {lab=INN}
C {lab_pin.sym} 1020 710 0 1 {name=l81 lab=INN}
N 1020 660 1050 660 {lab=VSS}
C {lab_pin.sym} 1050 660 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 660 0 0 {name=EP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1270 690 1270 710 {lab=ENB}
C {lab_pin.sym} 1270 710 0 1 {name=l83 lab=ENB}
N 1230 660 1210 660 {lab=ENH}
C {lab_pin.sym} 1210 660 0 0 {name=l84 lab=ENH}
N 1270 630 1270 610 {lab=VDDA}
C {lab_pin.sym} 1270 610 0 1 {name=l85 lab=VDDA}
N 1270 660 1300 660 {lab=VDDA}
C {lab_pin.sym} 1300 660 0 1 {name=l86 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 780 0 0 {name=EN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1270 750 1270 730 {lab=ENB}
C {lab_pin.sym} 1270 730 0 1 {name=l87 lab=ENB}
N 1230 780 1210 780 {lab=ENH}
C {lab_pin.sym} 1210 780 0 0 {name=l88 lab=ENH}
N 1270 810 1270 830 {lab=VSS}
C {lab_pin.sym} 1270 830 0 1 {name=l89 lab=VSS}
N 1270 780 1300 780 {lab=VSS}
C {lab_pin.sym} 1300 780 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=T2 l=4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 1820 30 1820 50 {lab=t2}
C {lab_pin.sym} 1820 50 0 1 {name=l91 lab=t2}
N 1780 0 1760 0 {lab=IB}
C {lab_pin.sym} 1760 0 0 0 {name=l92 lab=IB}
N 1820 -30 1820 -50 {lab=VDDA}
C {lab_pin.sym} 1820 -50 0 1 {name=l93 lab=VDDA}
N 1820 0 1850 0 {lab=VDDA}
C {lab_pin.sym} 1850 0 0 1 {name=l94 lab=VDDA}
T {2.06uA} 1830 40 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 300 0 0 {name=Q1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1720 330 1720 350 {lab=q1}
C {lab_pin.sym} 1720 350 0 1 {name=l95 lab=q1}
N 1680 300 1660 300 {lab=o1}
C {lab_pin.sym} 1660 300 0 0 {name=l96 lab=o1}
N 1720 270 1720 250 {lab=t2}
C {lab_pin.sym} 1720 250 0 1 {name=l97 lab=t2}
N 1720 300 1750 300 {lab=VDDA}
C {lab_pin.sym} 1750 300 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 300 0 0 {name=Q2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1970 330 1970 350 {lab=CMP}
C {lab_pin.sym} 1970 350 0 1 {name=l99 lab=CMP}
N 1930 300 1910 300 {lab=o2}
C {lab_pin.sym} 1910 300 0 0 {name=l100 lab=o2}
N 1970 270 1970 250 {lab=t2}
C {lab_pin.sym} 1970 250 0 1 {name=l101 lab=t2}
N 1970 300 2000 300 {lab=VDDA}
C {lab_pin.sym} 2000 300 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 480 0 0 {name=N3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 450 1720 430 {lab=q1}
C {lab_pin.sym} 1720 430 0 1 {name=l103 lab=q1}
N 1680 480 1660 480 {lab=q1}
C {lab_pin.sym} 1660 480 0 0 {name=l104 lab=q1}
N 1720 510 1720 530 {lab=VSS}
C {lab_pin.sym} 1720 530 0 1 {name=l105 lab=VSS}
N 1720 480 1750 480 {lab=VSS}
C {lab_pin.sym} 1750 480 0 1 {name=l106 lab=VSS}
T {0.79V} 1730 430 0 0 0.24 0.24 {layer=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 480 0 0 {name=N4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1970 450 1970 430 {lab=CMP}
C {lab_pin.sym} 1970 430 0 1 {name=l107 lab=CMP}
N 1930 480 1910 480 {lab=q1}
C {lab_pin.sym} 1910 480 0 0 {name=l108 lab=q1}
N 1970 510 1970 530 {lab=VSS}
C {lab_pin.sym} 1970 530 0 1 {name=l109 lab=VSS}
N 1970 480 2000 480 {lab=VSS}
C {lab_pin.sym} 2000 480 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 300 0 0 {name=I1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2320 330 2320 350 {lab=sqb}
C {lab_pin.sym} 2320 350 0 1 {name=l111 lab=sqb}
N 2280 300 2260 300 {lab=CMP}
C {lab_pin.sym} 2260 300 0 0 {name=l112 lab=CMP}
N 2320 270 2320 250 {lab=VDDD}
C {lab_pin.sym} 2320 250 0 1 {name=l113 lab=VDDD}
N 2320 300 2350 300 {lab=VDDD}
C {lab_pin.sym} 2350 300 0 1 {name=l114 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 480 0 0 {name=I1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2320 450 2320 430 {lab=sqb}
C {lab_pin.sym} 2320 430 0 1 {name=l115 lab=sqb}
N 2280 480 2260 480 {lab=CMP}
C {lab_pin.sym} 2260 480 0 0 {name=l116 lab=CMP}
N 2320 510 2320 530 {lab=VSS}
C {lab_pin.sym} 2320 530 0 1 {name=l117 lab=VSS}
N 2320 480 2350 480 {lab=VSS}
C {lab_pin.sym} 2350 480 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 300 0 0 {name=I2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 330 2620 350 {lab=SQ}
C {lab_pin.sym} 2620 350 0 1 {name=l119 lab=SQ}
N 2580 300 2560 300 {lab=sqb}
C {lab_pin.sym} 2560 300 0 0 {name=l120 lab=sqb}
N 2620 270 2620 250 {lab=VDDD}
C {lab_pin.sym} 2620 250 0 1 {name=l121 lab=VDDD}
N 2620 300 2650 300 {lab=VDDD}
C {lab_pin.sym} 2650 300 0 1 {name=l122 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 480 0 0 {name=I2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2620 450 2620 430 {lab=SQ}
C {lab_pin.sym} 2620 430 0 1 {name=l123 lab=SQ}
N 2580 480 2560 480 {lab=sqb}
C {lab_pin.sym} 2560 480 0 0 {name=l124 lab=sqb}
N 2620 510 2620 530 {lab=VSS}
C {lab_pin.sym} 2620 530 0 1 {name=l125 lab=VSS}
N 2620 480 2650 480 {lab=VSS}
C {lab_pin.sym} 2650 480 0 1 {name=l126 lab=VSS}
T {Purple: DC operating point at tt, 3.3 V, 25 C, code 64,
Z1 held at VREF1 (the op bench): VM sits at
VREF1 + 0.1 mV and CMP mid-rail, the balance
the loop holds on average while Z1 swings.} -740 380 0 0 0.24 0.24 {}
T {B0, B0C: IB's diode (cascoded, as its copies)} -60 200 0 0 0.24 0.24 {}
T {T, TC: tail 1.24 uA} 240 -80 0 0 0.24 0.24 {}
T {M1, M2: input pair 8u/1u (moderate inversion,
gm/Id ~ 19/V); its gate on Z1 is the
squarer's only load on Z1 (14 fF, block run)} 60 380 0 0 0.24 0.24 {}
T {F1, F2: fold sinks, 1.24 uA each (BN's copies);
BQ, BQC: IB's copy into BN, the fold's diode} 60 560 0 0 0.24 0.24 {}
T {C1, C2: fold cascodes on VCN} 60 730 0 0 0.24 0.24 {}
T {L1, L2: diode loads 2u/8u, strong inversion
(gm/Id ~ 5.5/V): G1 = gm_M/gm_L ~ 3} 60 920 0 0 0.24 0.24 {}
T {K1, K2: copies of L1, L2 at 1/16 (1u/64u:
long, for their match over a small current)} 900 210 0 0 0.24 0.24 {}
T {N5, N6: mirror of K2 into VM (2u/48u:
moderate inversion, headroom to VM = 0.3 V)} 900 560 0 0 0.24 0.24 {}
T {CM: VM's integrating cap, 0.46 pF} 1450 560 0 0 0.24 0.24 {}
T {RS: holds VM at INN while EN is low;
EP, EN: ENH inverted} 900 730 0 0 0.24 0.24 {}
T {T2: stage-2 tail, two copies of IB without a cascode:
2.06 uA with 0.17 V across it (op bench)} 1650 -80 0 0 0.24 0.24 {}
T {Q1, Q2: stage 2 on o1, o2 (4u/2u)} 1650 380 0 0 0.24 0.24 {}
T {N3, N4: mirror load, output CMP
(rail to rail, high gain)} 1650 560 0 0 0.24 0.24 {}
T {I1, I2: hv inverters on VDDD: SQ on the
1.2 V domain (CMP up to VDDA turns I1P off)} 2250 560 0 0 0.24 0.24 {}
