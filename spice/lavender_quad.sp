* lavender_quad -- trimmed 1.000 MHz quadrature sine source, IHP SG13G2 (sg13_hv), VDD 3.0 to 3.6 V.
* Ports: VDD VSS VDDD EN TRIM[6] .. TRIM[0] SRCH IO1 IO2 SQ
*   EN, TRIM, SRCH, SQ: 1.2 V logic (VDDD). IO1, IO2: current outputs into 2 kohm returned to 1.65 V;
*   Io2 leads Io1 by 90 deg. Both output cells invert (IO = -2*k*D): Io1 = -2*k*gm2*vz2 and
*   Io2 = -4*k*iz (the cell's slaves are twice lq_cdu's line devices); the common sign does not change
*   the quadrature relation Io1/Io2 = gm2/(2*s*C2).
.subckt lavender_quad VDD VSS VDDD EN TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SRCH IO1 IO2 SQ
* bias: quiet rail VDDA, constant-gm currents, cascode lines, VREF2, EN level shift
XBIAS VDD VSS VDDA VDDD EN ENH IB_OTA1 IB_ZR IB_OTA2 IB_OUT1 IB_OUT2 IB_SQ VCP VCN VREF2 lq_bias
* core: MO-CCCDTA with C1, C2, R1
XCORE VDDA VSS VDDD ENH VREF2 GPO GNO GPZ GNZ IB_OTA1 IB_ZR IB_OTA2 VCP VCN
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SRCH Z1 VREF1 Z2 lq_core
* Io1 from lq_ota2's +gm2*vz2 lines (GPO, GNO): Io1 = -2*k*gm2*vz2 (R1)
XOUT1 VDDA VSS GPO GNO VCP VCN IB_OUT1 IO1 lq_outmirror
* Io2 from the CDU's lines (GPZ, GNZ), the same lines as z2: Io2 = -4*k*iz
XOUT2 VDDA VSS GPZ GNZ VCP VCN IB_OUT2 IO2 lq_outmirror
* squared output of Z1 against VREF1, for the trim search
XSQ VDDA VSS VDDD Z1 VREF1 IB_SQ VCP VCN ENH SQ lq_squarer
.ends lavender_quad
