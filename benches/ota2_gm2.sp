lavender-quad ota2_gm2: gm2 of lq_ota2 at each of the 128 trim codes (block run, SRCH low)
* lq_bias supplies lq_ota2 (its DAC reference, cascode lines, VREF2) as in the circuit; INN at VREF2,
* INP at VREF2 + vd; XN held at 0.44 V (Z1's level). gm2 = -d I(XN)/d vd from vd = -1 mV and +1 mV.
* Printed: one line 'gm2 CODE VALUE_uS' a code, for the trim command (trim_monotonic: reversals).
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Xbias vdd 0 vdda vddd en enh ib1 ibr ib2 ibo1 ibo2 ibs vcp vcn vref2 lq_bias
* the other bias lines into dummy loads at their blocks' levels (so lq_bias runs as in the circuit)
Vl1 ib1 vl1 0
Vlr ibr vl1 0
Vla ibo1 vl1 0
Vlb ibo2 vl1 0
Vls ibs vl1 0
El vl1 0 vdda 0 1
Vd inp vref2 0
Eo xn 0 vref2 0 0.42
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vsr srch 0 0
Xota2 vdda 0 vddd inp vref2 xn gpo gno ib2 t6 t5 t4 t3 t2 t1 t0 srch vcp vcn lq_ota2
.csparam vl={vddd}
.control
let c = 0
while c < 128
  let r = c
  alter vt6 dc = vl*floor(r/64)
  let r = r - 64*floor(r/64)
  alter vt5 dc = vl*floor(r/32)
  let r = r - 32*floor(r/32)
  alter vt4 dc = vl*floor(r/16)
  let r = r - 16*floor(r/16)
  alter vt3 dc = vl*floor(r/8)
  let r = r - 8*floor(r/8)
  alter vt2 dc = vl*floor(r/4)
  let r = r - 4*floor(r/4)
  alter vt1 dc = vl*floor(r/2)
  let r = r - 2*floor(r/2)
  alter vt0 dc = vl*r
  dc vd -1m 1m 2m
  let g = abs(i(eo)[1] - i(eo)[0]) / 2m * 1e6
  echo gm2 $&c $&g
  destroy dc1
  let c = c + 1
end
.endc
.end
