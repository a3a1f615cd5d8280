lavender-quad squarer: lq_squarer against a sine about VREF1, its mean on VREF1 and off it (block run)
* lq_bias supplies lq_squarer (VDDA, IB_SQ, VCP, VCN, ENH) as in the circuit; the other bias lines go
* into dummy loads at VDDA, as in benches/ota2_gm2.sp. INN at VREF1 = 0.44 V (Z1's level at tt); SQ loads
* one sg13g2_buf_1 input on VDDD, as the trim search's flop does. INP = VREF1 + vdc(t) + a(t)*sin(2*pi*f*t),
* f = 1.000 MHz, whole periods from t = 0:
*   0 to 10 us      a = 0 (Z1 flat, as in a part that does not oscillate): SQ must not toggle (3 to 10 us);
*   10 to 40 us     a rises 1 mV a period, 0 to 30 mV (vdc = 0): the amplitude from which SQ toggles once
*                   every period gives the squarer's worst input-referred threshold against INN;
*   40 to 45 us     a = 18.8 mV (vdc = 0): Z1's peak swing where Io1 is 5 uA at 1.000 MHz (the
*                   specification's amplitude floor; Io1 = k1*w*C1*vz1, k1 = 10, C1 = 4.24 pF);
*   45 to 55 us     the same sine with its mean 85 mV above VREF1 (counted over 50 to 55 us);
*   55 to 65 us     and 85 mV below (60 to 65 us): 85 mV is 4 sigma of Z1's DC offset from VREF1 under
*                   mismatch (sigma 20.8 mV over the osc bench's 20 mismatch samples at tt, failure log F16).
* The mean moves over 2 us. Figures (post script: python3 -m lavender_quad.measure squarer, from
* squarer.raw): thr_mv, flat_edges, edges_smallest, edges_above, edges_below, edges_per_period (the worst
* of the three), and g_in_us and c_in_ff: the squarer's load on Z1, its input admittance at the
* fundamental over 40 to 45 us.
.param vref1=0.44 f0=1e6 a_min=0.0188 vdc=0.085
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Xbias vdd 0 vdda vddd en enh ib1 ibr ib2 ibo1 ibo2 ibs vcp vcn vref2 lq_bias
* the other bias lines into dummy loads at VDDA (so lq_bias runs as in the circuit)
Vl1 ib1 vl1 0
Vlr ibr vl1 0
Vl2 ib2 0 0.64
Vla ibo1 vl1 0
Vlb ibo2 vl1 0
El vl1 0 vdda 0 1
Vinn inn 0 {vref1}
Vdc dcn 0 pwl(0 0 45u 0 47u {vdc} 55u {vdc} 57u {-vdc})
Vam amn 0 pwl(0 0 10u 0 40u 0.03 40.001u {a_min})
Bin inx 0 V = {vref1} + v(dcn) + v(amn)*sin(2*pi*{f0}*time)
Vin inx inp 0
Xsq vdda 0 vddd inp inn ibs vcp vcn enh sq lq_squarer
Xld sqo sq vddd 0 sg13g2_buf_1
.save v(inp) v(sq) v(vddd) i(vin) i(vdd)
.control
tran 10n 65u 0 10n
write squarer.raw v(inp) v(sq) v(vddd) i(vin) i(vdd)
.endc
.end
