* lavender_quad as the benches use it: the assemblies over the leaf cells, the trim code from .param
* code (0..127) and srch (0 or 1) on 1.2 V (vddd) lines, EN rising at 2 us, both outputs into
* 2 kohm returned to 1.65 V through ammeters Vio1, Vio2 (positive: current out of the pin).
* SQ drives one input of the kit's sg13g2_buf_1 on VDDD, as it drives the trim logic's input flop.
* Needs .param vdd, vddd (from the corner), code, srch; the supply source Vdd is the bench's own.
.include $ROOT/spice/lavender_quad.sp
.include $ROOT/spice/lq_core.sp
.include $ROOT/spice/lq_ccdta.sp
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
Vddd vddd 0 {vddd}
* EN, TRIM[6:0] and SRCH at VDDD's level (VCVS from the vddd node: they move with VDDD, as the outputs of
* the 1.2 V logic do); EN rises at 2 us over 10 ns
Vena ena 0 pwl(0 0 2u 0 2.01u 1)
Ben en 0 V = v(vddd)*v(ena)
Et6 trim6 0 vddd 0 {b6}
Et5 trim5 0 vddd 0 {b5}
Et4 trim4 0 vddd 0 {b4}
Et3 trim3 0 vddd 0 {b3}
Et2 trim2 0 vddd 0 {b2}
Et1 trim1 0 vddd 0 {b1}
Et0 trim0 0 vddd 0 {b0}
Esrch srch 0 vddd 0 {srch}
Xdut vdd 0 vddd en trim6 trim5 trim4 trim3 trim2 trim1 trim0 srch io1 io2 sq lavender_quad
Xbsq sqo sq vddd 0 sg13g2_buf_1
Vio1 io1 o1 0
Vio2 io2 o2 0
Rl1 o1 cm 2k
Rl2 o2 cm 2k
Vcm cm 0 1.65
