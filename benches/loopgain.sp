lavender-quad loopgain: 2*gm1*R1 as built and the small-signal quadrature (block run, code 64)
* lq_bias, lq_core, both lq_outmirror cells and lq_squarer as in the circuit; Z1 driven at its DC point
* (V(VREF1)) plus an AC source; Z2 held at its DC point through a 1 MH inductor (open at 1 MHz), so the
* whole loop but Z1's own node is in place. Y(jw) = i/v at Z1 (C1, R1 and every block on the node).
*   f0_mhz: where Im Y = 0: the small-signal frequency (it runs lower by the compression, R2);
*   gm1r1_as_built = 1 - Re Y(f0) / G_R1: the loop gain at f0 counting every conductance on Z1 and the
*     lags of the z2 and lq_ota2 paths, which act at Z1 as conductance (design review R6);
*   G_R1 = 1/R1 from an lq_r1 unit (lq_core's R1) at V(VREF1);
*   phase_ss_deg: phase of Io2 relative to Io1 at f0 (small signal; no harmonic term, review case 4).
* With Z1 at VREF1 the squarer sits at its balance point, where its latch loads Z1 (about 0.02 off the
* loop gain at tt, failure log F14); the running circuit spends its period latched.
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
Xbias vdd 0 vdda vddd en enh ib1 ibr ib2 ibo1 ibo2 ibs vcp vcn vref2 lq_bias
Xcore vdda 0 vddd enh vref2 gpo gno gpz gnz ib1 ibr ib2 vcp vcn t6 t5 t4 t3 t2 t1 t0 srch
+ z1 vref1 z2 lq_core
Xout1 vdda 0 gpo gno vcp vcn ibo1 io1 lq_outmirror
Xout2 vdda 0 gpz gnz vcp vcn ibo2 io2 lq_outmirror
Xsq vdda 0 vddd z1 vref1 ibs vcp vcn enh sq lq_squarer
Vio1 io1 cm 0
Vio2 io2 cm 0
Vcm cm 0 1.65
Lh z2 vref2 1e6
Ez z1d 0 vref1 0 1
Vs z1e z1d dc 0 ac 1
Vm z1e z1 0
* R1 alone: an lq_r1 unit at Z1's DC point
Er r1a 0 vref1 0 1
Vr r1a r1b dc 0 ac 1
Xr1 r1b 0 0 lq_r1
.control
op
ac lin 161 0.3meg 2meg
let y = i(vm)/v(z1)
let by = imag(y)
meas ac f0 when by=0
let gy = real(y)
meas ac gf0 find gy at=f0
let ph = 180/pi*(cph(i(vio2)) - cph(i(vio1)))
meas ac phase_ss_deg find ph at=f0
set s_f0 = $&f0
set s_gf0 = $&gf0
set s_ph = $&phase_ss_deg
let gr1v = -real(i(vr))
meas ac gr1 find gr1v at=1meg
set s_gr1 = $&gr1
let gm1r1_as_built = 1 - $s_gf0/$s_gr1
let f0_mhz = $s_f0/1e6
let r1_kohm = 1/$s_gr1/1e3
echo f0_mhz = $&f0_mhz
echo gm1r1_as_built = $&gm1r1_as_built
echo r1_kohm = $&r1_kohm
echo phase_ss_deg = $s_ph
.endc
.end
