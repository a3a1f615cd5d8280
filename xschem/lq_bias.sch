v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lq_bias} -700 -532 0 0 0.6 0.6 {}
T {lq_bias -- quiet rail VDDA, constant-gm beta multiplier (rppd Rb, cascoded) with start-up, EN level shift, bias lines.
Ports: VDD VSS VDDA VDDD EN ENH IB_OTA1 IB_ZR IB_OTA2 IB_OUT1 IB_OUT2 IB_SQ VCP VCN VREF2
Quiet rail (R7): VDDA = VDD through RS (rppd, 1.97 kohm) into CA (44 pF cmim): a 1.8 MHz pole, 22 dB at 24 MHz.
  VDDA = 3.11 V at tt (98 uA); 2.85 V at the ss corner (VDD = 3.0 V, -40 C; the op bench).
Beta multiplier: MP1 (1 unit = lq_ota1's pair device, 24u/0.5u) and MP2 (8 units) in weak inversion,
  Iref*Rb = n*UT*ln(8): gm(unit) = ln(8)/Rb, so lq_ota1's gm1 = a1/Rb and 2*gm1*R1 = a ratio of rppd.
  Iref = 0.62 uA at tt with Rb = 263u/0.5u rppd (134 kohm, 83 mV across it); as built gm(unit)*Rb = 1.96
  (ln 8 = 2.08). Every current below is a copy of Iref.
Outputs (NMOS sinks, unit 2u/8u = Iref/2, cascoded): IB_OTA1 = 2 units (0.62 uA), IB_ZR = 5 (1.55 uA),
  IB_OUT1 = IB_OUT2 = 9 (2.79 uA), IB_SQ = 4 (1.24 uA); IB_OTA2 sourced (PMOS) = 1 unit (0.31 uA).
VCN = 1.11 V, VCP = VDDA - 1.25 V (long diodes at 0.72 and 0.64 uA); VREF2 = 1.08 V (long NMOS diode at Iref, 5.5 pF).
EN (VDDD logic) is level-shifted to ENH/ENHB on VDDA; while EN is low every bias current is off.
Supply (tt): 4.7 uA of its own from VDDA (multiplier 1.24, start-up pull-up 0.51, VCN 0.72, VCP 0.64,
  PMOS copies 1.55 uA); its sinks carry the 9.0 uA that the cells draw for IB_OTA1, IB_ZR, IB_OUT1/2, IB_SQ.
Figures: tt, 3.3 V, 25 C, from the op bench unless another bench is named.} -700 -472 0 0 0.28 0.28 {}
C {iopin.sym} -700 -40 0 0 {name=p1 lab=VDD}
T {3.30V} -582 -46 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 -10 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 20 0 0 {name=p3 lab=VDDA}
T {3.11V} -582 14 0 0 0.24 0.24 {layer=10}
C {iopin.sym} -700 50 0 0 {name=p4 lab=VDDD}
T {1.20V} -582 44 0 0 0.24 0.24 {layer=10}
C {ipin.sym} -700 80 0 0 {name=p5 lab=EN}
T {1.20V} -582 74 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 110 0 0 {name=p6 lab=ENH}
T {3.11V} -582 104 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 140 0 0 {name=p7 lab=IB_OTA1}
T {2.15V} -582 134 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 170 0 0 {name=p8 lab=IB_ZR}
T {1.74V} -582 164 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 200 0 0 {name=p9 lab=IB_OTA2}
T {0.64V} -582 194 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 230 0 0 {name=p10 lab=IB_OUT1}
T {2.00V} -582 224 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 260 0 0 {name=p11 lab=IB_OUT2}
T {2.00V} -582 254 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 290 0 0 {name=p12 lab=IB_SQ}
T {2.03V} -582 284 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 320 0 0 {name=p13 lab=VCP}
T {1.85V} -582 314 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 350 0 0 {name=p14 lab=VCN}
T {1.11V} -582 344 0 0 0.24 0.24 {layer=10}
C {opin.sym} -700 380 0 0 {name=p15 lab=VREF2}
T {1.08V} -582 374 0 0 0.24 0.24 {layer=10}
T {Purple: DC operating point at tt, 3.3 V, 25 C, code 64,
Z1 held at VREF1 (the op bench).
Currents are drain currents of the device or array.} -740 430 0 0 0.22 0.22 {layer=10}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=RS w=2u l=15u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 20 240 0 0 {name=CA model=cap_cmim w=70u l=70u m=6 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 120 0 0 {name=I1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 240 0 0 {name=I1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 240 0 0 {name=LNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 240 0 0 {name=LNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 120 0 0 {name=LPA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 120 0 0 {name=LPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 120 0 0 {name=B1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 240 0 0 {name=B1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 120 0 0 {name=B2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 240 0 0 {name=B2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 120 0 0 {name=MP1 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 240 0 0 {name=MP1C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 120 0 0 {name=MP2 l=0.5u w=192u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 240 0 0 {name=MP2C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2770 0 0 0 {name=RB w=0.5u l=263u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 480 0 0 {name=MN1 l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 360 0 0 {name=MN1C l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 480 0 0 {name=MN2 l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 360 0 0 {name=MN2C l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 120 0 0 {name=SWP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 480 0 0 {name=SWN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 120 0 0 {name=SUP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 240 0 0 {name=SUQ l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 360 0 0 {name=SUN l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 360 0 0 {name=SU1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 480 0 0 {name=SU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 360 0 0 {name=SU3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 120 0 0 {name=VN1 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 360 0 0 {name=VN2 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 360 0 0 {name=VP1 l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 120 0 0 {name=VP2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1320 0 0 {name=O1 l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=O1C l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1320 0 0 {name=OR l=8u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1200 0 0 {name=ORC l=1u w=4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1320 0 0 {name=OA l=8u w=2u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1200 0 0 {name=OAC l=1u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1320 0 0 {name=OB l=8u w=2u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1200 0 0 {name=OBC l=1u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1320 0 0 {name=OS l=8u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1200 0 0 {name=OSC l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 1320 0 0 {name=PD0 l=8u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 1200 0 0 {name=PD0C l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 960 0 0 {name=PD l=8u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 1080 0 0 {name=PDC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3850 960 0 0 {name=P2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3850 1080 0 0 {name=P2C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4150 960 0 0 {name=PV l=8u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4150 1080 0 0 {name=PVC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4150 1320 0 0 {name=V2 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4450 1320 0 0 {name=CV2 l=20u w=40u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 120 0 0 {name=CVP l=20u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 360 0 0 {name=CVN l=20u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 90 20 70 {lab=VDD}
N 20 150 20 180 {lab=VDDA}
N 20 180 20 210 {lab=VDDA}
N 20 270 20 290 {lab=VSS}
N 720 90 720 70 {lab=VDDD}
N 720 120 720 90 {lab=VDDD}
N 720 150 720 180 {lab=enb}
N 720 180 720 210 {lab=enb}
N 720 240 720 270 {lab=VSS}
N 720 270 720 290 {lab=VSS}
N 1020 90 1020 70 {lab=VDDA}
N 1020 120 1020 90 {lab=VDDA}
N 1020 150 1020 180 {lab=lxb}
N 1020 180 1020 210 {lab=lxb}
N 1020 240 1020 270 {lab=VSS}
N 1020 270 1020 290 {lab=VSS}
N 1320 90 1320 70 {lab=VDDA}
N 1320 120 1320 90 {lab=VDDA}
N 1320 150 1320 180 {lab=lx}
N 1320 180 1320 210 {lab=lx}
N 1320 240 1320 270 {lab=VSS}
N 1320 270 1320 290 {lab=VSS}
N 1620 90 1620 70 {lab=VDDA}
N 1620 120 1620 90 {lab=VDDA}
N 1620 150 1620 180 {lab=ENHB}
N 1620 180 1620 210 {lab=ENHB}
N 1620 240 1620 270 {lab=VSS}
N 1620 270 1620 290 {lab=VSS}
N 1920 90 1920 70 {lab=VDDA}
N 1920 120 1920 90 {lab=VDDA}
N 1920 150 1920 180 {lab=ENH}
N 1920 180 1920 210 {lab=ENH}
N 1920 240 1920 270 {lab=VSS}
N 1920 270 1920 290 {lab=VSS}
N 2420 90 2420 70 {lab=VDDA}
N 2420 120 2420 90 {lab=VDDA}
N 2420 150 2420 180 {lab=a1}
N 2420 180 2420 210 {lab=a1}
N 2420 240 2490 240 {lab=VDDA}
N 2420 270 2420 300 {lab=PG}
N 2420 300 2420 330 {lab=PG}
N 2420 360 2490 360 {lab=VSS}
N 2420 390 2420 420 {lab=b2}
N 2420 420 2420 450 {lab=b2}
N 2420 480 2420 510 {lab=VSS}
N 2420 510 2420 530 {lab=VSS}
N 2770 -30 2770 -50 {lab=VDDA}
N 2770 30 2770 60 {lab=s2}
N 2770 60 2770 90 {lab=s2}
N 2770 120 2770 90 {lab=s2}
N 2770 150 2770 180 {lab=a2}
N 2770 180 2770 210 {lab=a2}
N 2770 240 2840 240 {lab=VDDA}
N 2770 270 2770 300 {lab=NG}
N 2770 300 2770 330 {lab=NG}
N 2770 360 2840 360 {lab=VSS}
N 2770 390 2770 420 {lab=b1}
N 2770 420 2770 450 {lab=b1}
N 2770 480 2770 510 {lab=VSS}
N 2770 510 2770 530 {lab=VSS}
N 3120 90 3120 70 {lab=VDDA}
N 3120 120 3120 90 {lab=VDDA}
N 3120 150 3120 170 {lab=PG}
N 3120 450 3120 430 {lab=NG}
N 3120 480 3120 510 {lab=VSS}
N 3120 510 3120 530 {lab=VSS}
N 3420 90 3420 70 {lab=VDDA}
N 3420 120 3420 90 {lab=VDDA}
N 3420 150 3420 180 {lab=su0}
N 3420 180 3420 210 {lab=su0}
N 3420 240 3490 240 {lab=VDDA}
N 3420 270 3420 300 {lab=SU}
N 3420 300 3420 330 {lab=SU}
N 3420 360 3420 390 {lab=VSS}
N 3420 390 3420 410 {lab=VSS}
N 3720 330 3720 310 {lab=PG}
N 3720 360 3790 360 {lab=VSS}
N 3720 390 3720 420 {lab=su1}
N 3720 420 3720 450 {lab=su1}
N 3720 480 3720 510 {lab=VSS}
N 3720 510 3720 530 {lab=VSS}
N 4020 330 4020 310 {lab=VCP}
N 4020 360 4090 360 {lab=VSS}
N 4020 390 4020 410 {lab=su1}
N 4320 90 4320 70 {lab=VDDA}
N 4320 120 4320 90 {lab=VDDA}
N 4320 150 4320 240 {lab=VCN}
N 4320 240 4320 330 {lab=VCN}
N 4320 360 4320 390 {lab=VSS}
N 4320 390 4320 410 {lab=VSS}
N 4620 90 4620 70 {lab=VDDA}
N 4620 120 4620 90 {lab=VDDA}
N 4620 150 4620 240 {lab=VCP}
N 4620 240 4620 330 {lab=VCP}
N 4620 360 4620 390 {lab=VSS}
N 4620 390 4620 410 {lab=VSS}
N 4920 90 4920 70 {lab=VDDA}
N 4920 120 4920 90 {lab=VDDA}
N 4920 150 4920 170 {lab=VDDA}
N 4920 330 4920 310 {lab=VSS}
N 4920 360 4920 390 {lab=VSS}
N 4920 390 4920 410 {lab=VSS}
N 2020 1170 2020 1150 {lab=IB_OTA1}
N 2020 1200 2090 1200 {lab=VSS}
N 2020 1230 2020 1260 {lab=c1}
N 2020 1260 2020 1290 {lab=c1}
N 2020 1320 2020 1350 {lab=VSS}
N 2020 1350 2020 1370 {lab=VSS}
N 2320 1170 2320 1150 {lab=IB_ZR}
N 2320 1200 2390 1200 {lab=VSS}
N 2320 1230 2320 1260 {lab=cr}
N 2320 1260 2320 1290 {lab=cr}
N 2320 1320 2320 1350 {lab=VSS}
N 2320 1350 2320 1370 {lab=VSS}
N 2620 1170 2620 1150 {lab=IB_OUT1}
N 2620 1200 2690 1200 {lab=VSS}
N 2620 1230 2620 1260 {lab=co1}
N 2620 1260 2620 1290 {lab=co1}
N 2620 1320 2620 1350 {lab=VSS}
N 2620 1350 2620 1370 {lab=VSS}
N 2920 1170 2920 1150 {lab=IB_OUT2}
N 2920 1200 2990 1200 {lab=VSS}
N 2920 1230 2920 1260 {lab=co2}
N 2920 1260 2920 1290 {lab=co2}
N 2920 1320 2920 1350 {lab=VSS}
N 2920 1350 2920 1370 {lab=VSS}
N 3220 1170 3220 1150 {lab=IB_SQ}
N 3220 1200 3290 1200 {lab=VSS}
N 3220 1230 3220 1260 {lab=cs}
N 3220 1260 3220 1290 {lab=cs}
N 3220 1320 3220 1350 {lab=VSS}
N 3220 1350 3220 1370 {lab=VSS}
N 3570 930 3570 910 {lab=VDDA}
N 3570 960 3570 930 {lab=VDDA}
N 3570 990 3570 1020 {lab=pd1}
N 3570 1020 3570 1050 {lab=pd1}
N 3570 1080 3640 1080 {lab=VDDA}
N 3570 1110 3570 1140 {lab=PD}
N 3570 1140 3570 1170 {lab=PD}
N 3570 1200 3640 1200 {lab=VSS}
N 3570 1230 3570 1260 {lab=pd0}
N 3570 1260 3570 1290 {lab=pd0}
N 3570 1320 3570 1350 {lab=VSS}
N 3570 1350 3570 1370 {lab=VSS}
N 3870 930 3870 910 {lab=VDDA}
N 3870 960 3870 930 {lab=VDDA}
N 3870 990 3870 1020 {lab=p21}
N 3870 1020 3870 1050 {lab=p21}
N 3870 1080 3940 1080 {lab=VDDA}
N 3870 1110 3870 1130 {lab=IB_OTA2}
N 4170 930 4170 910 {lab=VDDA}
N 4170 960 4170 930 {lab=VDDA}
N 4170 990 4170 1020 {lab=pv1}
N 4170 1020 4170 1050 {lab=pv1}
N 4170 1080 4240 1080 {lab=VDDA}
N 4170 1110 4170 1200 {lab=VREF2}
N 4170 1200 4170 1290 {lab=VREF2}
N 4170 1320 4170 1350 {lab=VSS}
N 4170 1350 4170 1370 {lab=VSS}
N 4470 1290 4470 1270 {lab=VSS}
N 4470 1320 4470 1290 {lab=VSS}
N 4470 1350 4470 1370 {lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 290 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 720 70 0 1 {name=l4 lab=VDDD}
C {lab_pin.sym} 680 120 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 720 180 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 680 240 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 720 290 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 980 120 0 0 {name=l10 lab=lx}
C {lab_pin.sym} 1020 180 0 1 {name=l11 lab=lxb}
C {lab_pin.sym} 980 240 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 1020 290 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1320 70 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 1280 120 0 0 {name=l15 lab=lxb}
C {lab_pin.sym} 1320 180 0 1 {name=l16 lab=lx}
C {lab_pin.sym} 1280 240 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1320 290 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1620 70 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1580 120 0 0 {name=l20 lab=lx}
C {lab_pin.sym} 1620 180 0 1 {name=l21 lab=ENHB}
C {lab_pin.sym} 1580 240 0 0 {name=l22 lab=lx}
C {lab_pin.sym} 1620 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1920 70 0 1 {name=l24 lab=VDDA}
C {lab_pin.sym} 1880 120 0 0 {name=l25 lab=ENHB}
C {lab_pin.sym} 1920 180 0 1 {name=l26 lab=ENH}
C {lab_pin.sym} 1880 240 0 0 {name=l27 lab=ENHB}
C {lab_pin.sym} 1920 290 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 2420 70 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 2380 120 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 2420 180 0 1 {name=l31 lab=a1}
C {lab_pin.sym} 2380 240 0 0 {name=l32 lab=VCP}
C {lab_pin.sym} 2490 240 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 2420 300 0 1 {name=l34 lab=PG}
C {lab_pin.sym} 2380 360 0 0 {name=l35 lab=VCN}
C {lab_pin.sym} 2490 360 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 2420 420 0 1 {name=l37 lab=b2}
C {lab_pin.sym} 2380 480 0 0 {name=l38 lab=NG}
C {lab_pin.sym} 2420 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2770 -50 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 2770 60 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 2730 120 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 2770 180 0 1 {name=l43 lab=a2}
C {lab_pin.sym} 2730 240 0 0 {name=l44 lab=VCP}
C {lab_pin.sym} 2840 240 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 2770 300 0 1 {name=l46 lab=NG}
C {lab_pin.sym} 2730 360 0 0 {name=l47 lab=VCN}
C {lab_pin.sym} 2840 360 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2770 420 0 1 {name=l49 lab=b1}
C {lab_pin.sym} 2730 480 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 2770 530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 3120 70 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 3080 120 0 0 {name=l53 lab=ENH}
C {lab_pin.sym} 3120 170 0 1 {name=l54 lab=PG}
C {lab_pin.sym} 3120 430 0 1 {name=l55 lab=NG}
C {lab_pin.sym} 3080 480 0 0 {name=l56 lab=ENHB}
C {lab_pin.sym} 3120 530 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 3420 70 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 3380 120 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 3420 180 0 1 {name=l60 lab=su0}
C {lab_pin.sym} 3380 240 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 3490 240 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 3420 300 0 1 {name=l63 lab=SU}
C {lab_pin.sym} 3380 360 0 0 {name=l64 lab=NG}
C {lab_pin.sym} 3420 410 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3720 310 0 1 {name=l66 lab=PG}
C {lab_pin.sym} 3680 360 0 0 {name=l67 lab=SU}
C {lab_pin.sym} 3790 360 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 3720 420 0 1 {name=l69 lab=su1}
C {lab_pin.sym} 3680 480 0 0 {name=l70 lab=ENH}
C {lab_pin.sym} 3720 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 4020 310 0 1 {name=l72 lab=VCP}
C {lab_pin.sym} 3980 360 0 0 {name=l73 lab=SU}
C {lab_pin.sym} 4090 360 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 4020 410 0 1 {name=l75 lab=su1}
C {lab_pin.sym} 4320 70 0 1 {name=l76 lab=VDDA}
C {lab_pin.sym} 4280 120 0 0 {name=l77 lab=PG}
C {lab_pin.sym} 4320 240 0 1 {name=l78 lab=VCN}
C {lab_pin.sym} 4280 360 0 0 {name=l79 lab=VCN}
C {lab_pin.sym} 4320 410 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 4620 70 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 4580 120 0 0 {name=l82 lab=VCP}
C {lab_pin.sym} 4620 240 0 1 {name=l83 lab=VCP}
C {lab_pin.sym} 4580 360 0 0 {name=l84 lab=NG}
C {lab_pin.sym} 4620 410 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 4920 70 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 4880 120 0 0 {name=l87 lab=VCP}
C {lab_pin.sym} 4920 170 0 1 {name=l88 lab=VDDA}
C {lab_pin.sym} 4920 310 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 4880 360 0 0 {name=l90 lab=VCN}
C {lab_pin.sym} 4920 410 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2020 1150 0 1 {name=l92 lab=IB_OTA1}
C {lab_pin.sym} 1980 1200 0 0 {name=l93 lab=VCN}
C {lab_pin.sym} 2090 1200 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2020 1260 0 1 {name=l95 lab=c1}
C {lab_pin.sym} 1980 1320 0 0 {name=l96 lab=NG}
C {lab_pin.sym} 2020 1370 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2320 1150 0 1 {name=l98 lab=IB_ZR}
C {lab_pin.sym} 2280 1200 0 0 {name=l99 lab=VCN}
C {lab_pin.sym} 2390 1200 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 2320 1260 0 1 {name=l101 lab=cr}
C {lab_pin.sym} 2280 1320 0 0 {name=l102 lab=NG}
C {lab_pin.sym} 2320 1370 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2620 1150 0 1 {name=l104 lab=IB_OUT1}
C {lab_pin.sym} 2580 1200 0 0 {name=l105 lab=VCN}
C {lab_pin.sym} 2690 1200 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2620 1260 0 1 {name=l107 lab=co1}
C {lab_pin.sym} 2580 1320 0 0 {name=l108 lab=NG}
C {lab_pin.sym} 2620 1370 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2920 1150 0 1 {name=l110 lab=IB_OUT2}
C {lab_pin.sym} 2880 1200 0 0 {name=l111 lab=VCN}
C {lab_pin.sym} 2990 1200 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2920 1260 0 1 {name=l113 lab=co2}
C {lab_pin.sym} 2880 1320 0 0 {name=l114 lab=NG}
C {lab_pin.sym} 2920 1370 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3220 1150 0 1 {name=l116 lab=IB_SQ}
C {lab_pin.sym} 3180 1200 0 0 {name=l117 lab=VCN}
C {lab_pin.sym} 3290 1200 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 3220 1260 0 1 {name=l119 lab=cs}
C {lab_pin.sym} 3180 1320 0 0 {name=l120 lab=NG}
C {lab_pin.sym} 3220 1370 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 3570 910 0 1 {name=l122 lab=VDDA}
C {lab_pin.sym} 3530 960 0 0 {name=l123 lab=PD}
C {lab_pin.sym} 3570 1020 0 1 {name=l124 lab=pd1}
C {lab_pin.sym} 3530 1080 0 0 {name=l125 lab=VCP}
C {lab_pin.sym} 3640 1080 0 1 {name=l126 lab=VDDA}
C {lab_pin.sym} 3570 1140 0 1 {name=l127 lab=PD}
C {lab_pin.sym} 3530 1200 0 0 {name=l128 lab=VCN}
C {lab_pin.sym} 3640 1200 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 3570 1260 0 1 {name=l130 lab=pd0}
C {lab_pin.sym} 3530 1320 0 0 {name=l131 lab=NG}
C {lab_pin.sym} 3570 1370 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 3870 910 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 3830 960 0 0 {name=l134 lab=PD}
C {lab_pin.sym} 3870 1020 0 1 {name=l135 lab=p21}
C {lab_pin.sym} 3830 1080 0 0 {name=l136 lab=VCP}
C {lab_pin.sym} 3940 1080 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 3870 1130 0 1 {name=l138 lab=IB_OTA2}
C {lab_pin.sym} 4170 910 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 4130 960 0 0 {name=l140 lab=PD}
C {lab_pin.sym} 4170 1020 0 1 {name=l141 lab=pv1}
C {lab_pin.sym} 4130 1080 0 0 {name=l142 lab=VCP}
C {lab_pin.sym} 4240 1080 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 4170 1200 0 1 {name=l144 lab=VREF2}
C {lab_pin.sym} 4130 1320 0 0 {name=l145 lab=VREF2}
C {lab_pin.sym} 4170 1370 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 4470 1270 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 4430 1320 0 0 {name=l148 lab=VREF2}
C {lab_pin.sym} 4470 1370 0 1 {name=l149 lab=VSS}
T {3.11V} 84.4 174 0 0 0.24 0.24 {layer=10}
T {0.00V} 771.8 174 0 0 0.24 0.24 {layer=10}
T {0.00V} 1071.8 174 0 0 0.24 0.24 {layer=10}
T {3.11V} 1359.2 174 0 0 0.24 0.24 {layer=10}
T {0.00V} 1684.4 174 0 0 0.24 0.24 {layer=10}
T {3.11V} 1971.8 174 0 0 0.24 0.24 {layer=10}
T {0.62uA gm/Id 23.6/V} 2374 132 0 1 0.24 0.24 {layer=10}
T {2.56V} 2459.2 294 0 0 0.24 0.24 {layer=10}
T {0.62uA} 2374 492 0 1 0.24 0.24 {layer=10}
T {3.02V} 2809.2 54 0 0 0.24 0.24 {layer=10}
T {RB: 82.9 mV, 134 kohm} 2720 -36 0 1 0.24 0.24 {layer=10}
T {0.62uA} 2724 132 0 1 0.24 0.24 {layer=10}
T {0.73V} 2809.2 294 0 0 0.24 0.24 {layer=10}
T {0.62uA} 2724 492 0 1 0.24 0.24 {layer=10}
T {0.51uA} 3374 132 0 1 0.24 0.24 {layer=10}
T {0.04V} 3459.2 294 0 0 0.24 0.24 {layer=10}
T {0.72uA} 4274 132 0 1 0.24 0.24 {layer=10}
T {1.11V} 4371.8 234 0 0 0.24 0.24 {layer=10}
T {1.85V} 4671.8 234 0 0 0.24 0.24 {layer=10}
T {0.64uA} 4574 372 0 1 0.24 0.24 {layer=10}
T {2.15V} 2122.2 1144 0 0 0.24 0.24 {layer=10}
T {0.62uA} 1974 1332 0 1 0.24 0.24 {layer=10}
T {1.74V} 2397 1144 0 0 0.24 0.24 {layer=10}
T {1.55uA} 2274 1332 0 1 0.24 0.24 {layer=10}
T {2.00V} 2722.2 1144 0 0 0.24 0.24 {layer=10}
T {2.79uA} 2574 1332 0 1 0.24 0.24 {layer=10}
T {2.00V} 3022.2 1144 0 0 0.24 0.24 {layer=10}
T {2.79uA} 2874 1332 0 1 0.24 0.24 {layer=10}
T {2.03V} 3297 1144 0 0 0.24 0.24 {layer=10}
T {1.24uA} 3174 1332 0 1 0.24 0.24 {layer=10}
T {0.62uA} 3524 972 0 1 0.24 0.24 {layer=10}
T {2.25V} 3609.2 1134 0 0 0.24 0.24 {layer=10}
T {0.31uA} 3824 972 0 1 0.24 0.24 {layer=10}
T {0.64V} 3972.2 1124 0 0 0.24 0.24 {layer=10}
T {0.62uA} 4124 972 0 1 0.24 0.24 {layer=10}
T {1.08V} 4247 1194 0 0 0.24 0.24 {layer=10}
T {RS: series element of the quiet
rail, rppd 2u/15u, 1.97 kohm: 193 mV
drop at 98 uA} -150 330 0 0 0.24 0.24 {}
T {CA: 44 pF of cmim on VDDA: with
RS a 1.8 MHz pole, so a 24 MHz
ripple is divided by ~13 before
any device sees it} -150 430 0 0 0.24 0.24 {}
T {I1: EN inverter on VDDD (hv
devices at 1.2 V: DC only)} 620 330 0 0 0.24 0.24 {}
T {LNA, LNB, LPA, LPB: cross-coupled level shifter to VDDA;
weak PMOS (0.5u/2u) so the 1.08 V-driven NMOS win at ss, -40
C} 960 330 0 0 0.24 0.24 {}
T {B1, B2: buffers: ENHB and ENH on
VDDA} 1550 330 0 0 0.24 0.24 {}
T {MP1: unit device, equal to lq_ota1's
pair device (24u/0.5u) at the same
current (constant gm); cascoded diode} 2280 640 0 0 0.24 0.24 {}
T {MP2: 8 units over Rb (K = 8: Iref*Rb =
n*UT*ln 8, 83 mV at tt, so a 1 mV offset
moves gm1 by ~1.2 %); well on its source
s2} 2630 640 0 0 0.24 0.24 {}
T {RB: rppd 263u/0.5u, Rb = 134 kohm at tt, same material
as R1: 2*gm1*R1 = ratio R1/Rb (sets the loop gain: 1.084
as built at tt, the loopgain bench in CI)} 2850 -130 0 0 0.24 0.24 {}
T {MN1, MN2: NMOS mirror of the multiplier, 2 x (2u/8u): gm/Id 9.7 /V
(VGS - VT = 0.17 V) for ~1 % matching of the copies (target)} 2280 730 0 0 0.24 0.24 {}
T {SWP, SWN: disable: PG to VDDA and NG
to VSS while ENH is low (all
currents off)} 2990 640 0 0 0.24 0.24 {}
T {SUP, SUQ: weak pull-up of SU (two 0.5u/40u
in series, 0.51 uA); SUN: 4 units (up to 1.24
uA) pulls SU low (36 mV) once Iref flows} 3260 730 0 0 0.24 0.24 {}
T {SU1, SU3 (with SU2 = ENH): start-up:
while SU is high, pull PG (multiplier)
and VCP (its cascodes) down} 3580 730 0 0 0.24 0.24 {}
T {VN1, VN2: VCN = VGS of a long NMOS
diode (1u/16u) at 0.72 uA (VN1: a unit
on PG, uncascoded): 1.11 V} 4150 640 0 0 0.24 0.24 {}
T {VP1, VP2: VCP = VDDA - VSG of a long
PMOS diode (1u/8u) at 0.64 uA: VDDA -
1.25 V} 4450 730 0 0 0.24 0.24 {}
T {CVP, CVN: 1.7 pF each, hold VCP
to VDDA and VCN to VSS at 24
MHz} 4800 640 0 0 0.24 0.24 {}
T {O1: IB_OTA1 = 2 units (0.62
uA): lq_ota1's tail is 2 x
this} 1880 1480 0 0 0.24 0.24 {}
T {OR: IB_ZR = 5 units (1.55 uA):
V(VREF1) = I_R*R1 = 0.45 V} 2200 1480 0 0 0.24 0.24 {}
T {OA, OB: IB_OUT1, IB_OUT2 = 9 units (2.79 uA),
the output cells' Ib, above the peak D (osc at
code 64: 1.7 uA at tt; 2.5 uA at ff, Ib 3.76 uA)} 2500 1570 0 0 0.24 0.24 {}
T {OS: IB_SQ = 4 units
(1.24 uA)} 2900 1480 0 0 0.24 0.24 {}
T {PD0, PD: a PMOS copy of Iref
(2 units) for the sourced
outputs} 3450 1480 0 0 0.24 0.24 {}
T {P2: IB_OTA2 = 1 unit (0.31
uA) sourced into lq_ota2's DAC
reference} 3750 1570 0 0 0.24 0.24 {}
T {PV, V2: VREF2 = VGS of a long NMOS
diode (1u/16u) at Iref: 1.08 V
(OTA2 and z2 fit under VDDA at ss)} 4050 1480 0 0 0.24 0.24 {}
T {CV2: 5.5 pF on VREF2 (PMOS in accumulation,
well on VSS): without it lq_ota2's common
source drags VREF2 and the loopgain bench
reads 2.02 at 116.7 deg (1.107 at 90.2 with it;
both before the squarer's hysteresis)} 4350 1570 0 0 0.24 0.24 {}
T {Quiet rail VDDA} -60 -120 0 0 0.4 0.4 {}
T {EN level shift to VDDA} 640 -120 0 0 0.4 0.4 {}
T {Constant-gm beta multiplier} 2280 -160 0 0 0.4 0.4 {}
T {Disable and start-up} 3250 -20 0 0 0.4 0.4 {}
T {Cascode gate voltages} 4150 -120 0 0 0.4 0.4 {}
T {Output copies of Iref} 1900 810 0 0 0.4 0.4 {}
