* lq_ccdta -- the MO-CCCDTA of lavender-quad: lq_cdu + lq_zstage + lq_ota1 + lq_ota2.
* Ports: VDDA VSS VDDD ENH Z1 Z2 VREF1 VREF2 GPO GNO GPZ GNZ IB_OTA1 IB_ZR IB_OTA2 VCP VCN
*        TRIM[6] .. TRIM[0] SRCH
* With iz = ip - in, vz1 = V(Z1) - VREF1, vz2 = V(Z2) - VREF2 (plan of record, section 1):
*   iz = 2*gm1*vz1 (lq_ota1 into P and N), z1 = z2 = +iz, -gm2*vz2 into Z1 (lq_ota2's XN).
.subckt lq_ccdta VDDA VSS VDDD ENH Z1 Z2 VREF1 VREF2 GPO GNO GPZ GNZ IB_OTA1 IB_ZR IB_OTA2 VCP VCN
+ TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SRCH
* gm1: Z1 against VREF1; XP carries +gm1*vz1 into P, XN carries -gm1*vz1 into N (= GNZ)
XOTA1 VDDA VSS Z1 VREF1 P GNZ IB_OTA1 VCP lq_ota1
* CDU: P and N (GNZ) low impedance; GPZ, GNZ are the lines whose slave pair carries +iz
XCDU VDDA VSS P GNZ GPZ VCP VCN lq_cdu
* z stage: z1 = +iz into Z1 with I_R = V(VREF1)/R1; z2 = +iz into Z2; kick switches on ENH
XZ VDDA VSS GPZ GNZ Z1 Z2 IB_ZR VREF1 VCP VCN ENH lq_zstage
* gm2: Z2 against VREF2; XN = -gm2*vz2 into Z1; GPO, GNO: the lines of +gm2*vz2 (for Io1, R1)
XOTA2 VDDA VSS VDDD Z2 VREF2 Z1 GPO GNO IB_OTA2 TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ SRCH VCP VCN lq_ota2
.ends lq_ccdta
