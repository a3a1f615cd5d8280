lavender-quad ota2lag: lq_ota2's lag from its input to Io1 (design review R5; block run, code 64)
* lq_bias, lq_ota2 with its XN output held at Z1's level, and lq_outmirror #1 on its GPO/GNO lines,
* as in the circuit; Io1 into 1.65 V. AC drive on INP (Z2's side) against INN = VREF2.
* Io1 = -2*k*gm2*vd: an ideal path reads 180 deg; lag_io1_deg = 180 - phase(Io1/vd) (lq_ota2's two line
* poles and the output cell's x k stage), at 1.0 MHz and at 1.24 MHz (code 64 at the fast corner).
* The output cell's own lag is common to both outputs; lq_core's RS2 lead offsets lq_ota2's part.
.param code=64 srch=0
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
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
* the bias lines lq_ota2 and cell #1 do not use, into loads at their blocks' levels
Vl1 vl ib1 0
Vlr ibr vl 0
Vlb ibo2 vl 0
Vls ibs vl 0
El vl 0 vdda 0 1
Vd inp vref2 dc 0 ac 1
Eo xn 0 vref2 0 0.42
Xota2 vdda 0 vddd inp vref2 xn gpo gno ib2 t6 t5 t4 t3 t2 t1 t0 srch vcp vcn lq_ota2
Xout1 vdda 0 gpo gno vcp vcn ibo1 io1 lq_outmirror
Vio1 io1 cm 0
Vcm cm 0 1.65
.control
op
ac lin 27 0.99meg 1.25meg
let lag = 180 - 180/pi*cph(i(vio1))
meas ac lag_io1_deg find lag at=1meg
meas ac lag_io1_124_deg find lag at=1.24meg
.endc
.end
