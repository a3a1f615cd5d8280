lavender-quad op: the DC operating point of the circuit at code 64, Z1 held at VREF1 (block run)
* lq_bias, lq_core, both lq_outmirror cells and lq_squarer as in the circuit, enabled; Z1 forced to
* V(VREF1) and Z2 held at its DC point through a 1 MH inductor, so the loop cannot oscillate and the
* operating point is the one the schematics are annotated with. Bias lines pass through ammeters.
* Printed: node voltages (V) and bias currents (uA); no specification row reads them.
.param code=64 srch=0
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.include $ROOT/spice/lq_core.sp
.include $ROOT/spice/lq_ccdta.sp
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Vt6 t6 0 {vddd*b6}
Vt5 t5 0 {vddd*b5}
Vt4 t4 0 {vddd*b4}
Vt3 t3 0 {vddd*b3}
Vt2 t2 0 {vddd*b2}
Vt1 t1 0 {vddd*b1}
Vt0 t0 0 {vddd*b0}
Vsr srch 0 {vddd*srch}
Xbias vdd 0 vdda vddd en enh b1 br b2 bo1 bo2 bs vcp vcn vref2 lq_bias
Vi1 ib1 b1 0
Vir ibr br 0
Vi2 b2 ib2 0
Vio1b ibo1 bo1 0
Vio2b ibo2 bo2 0
Visq ibs bs 0
Xcore vdda 0 vddd enh vref2 gpo gno gpz gnz ib1 ibr ib2 vcp vcn t6 t5 t4 t3 t2 t1 t0 srch
+ z1 vref1 z2 lq_core
Xout1 vdda 0 gpo gno vcp vcn ibo1 io1 lq_outmirror
Xout2 vdda 0 gpz gnz vcp vcn ibo2 io2 lq_outmirror
Xsq vdda 0 vddd z1 vref1 ibs vcp vcn enh sq lq_squarer
Vio1 io1 cm 0
Vio2 io2 cm 0
Vcm cm 0 1.65
Lh z2 vref2 1e6
Ez z1 0 vref1 0 1
.control
op
echo vdda_v = $&v(vdda)
echo vcp_v = $&v(vcp)
echo vcn_v = $&v(vcn)
echo vref1_v = $&v(vref1)
echo vref2_v = $&v(vref2)
echo z2_v = $&v(z2)
echo gpz_v = $&v(gpz)
echo gnz_v = $&v(gnz)
echo gpo_v = $&v(gpo)
echo gno_v = $&v(gno)
let ib_ota1 = i(vi1)*1e6
let ib_zr = i(vir)*1e6
let ib_ota2 = i(vi2)*1e6
let ib_out1 = i(vio1b)*1e6
let ib_out2 = i(vio2b)*1e6
let ib_sq = i(visq)*1e6
let idd = -i(vdd)*1e6
let iddd = -i(vddd)*1e6
echo ib_ota1_ua = $&ib_ota1
echo ib_zr_ua = $&ib_zr
echo ib_ota2_ua = $&ib_ota2
echo ib_out1_ua = $&ib_out1
echo ib_out2_ua = $&ib_out2
echo ib_sq_ua = $&ib_sq
echo idd_ua = $&idd
echo iddd_ua = $&iddd
.endc
.end
