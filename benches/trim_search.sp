lavender-quad trim search: lq_trim_sar (Icarus, d_cosim) trims the whole circuit through SQ
* The production search of the plan of record, section 5: after START it raises SRCH (half-unit leg
* off), and for bit 6 down to 0 counts the 20 MHz clock over 16 periods of SQ against 320. The run
* stops when DONE rises; the command bench (benches/trim.py, benches/drift.py) reads code and fail.
* EN rises at 2 us; START at 30 us, when the oscillation has settled at code 64.
* The Icarus image lq_trim_sar_cosim.vvp is built by the command in the run folder (d_cosim finds it
* in the working directory).
.include $ROOT/spice/lavender_quad.sp
.include $ROOT/spice/lq_core.sp
.include $ROOT/spice/lq_ccdta.sp
.include $ROOT/benches/lib/lq_trim_sar_cosim.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 pwl(0 0 2u 0 2.01u {vddd})
* 20 MHz bench clock, reset released at 1 us, START from 30 us
Vclk clk 0 pulse(0 {vddd} 0 1n 1n 24n 50n)
Vrst rst_n 0 pwl(0 0 1u 0 1.001u {vddd})
Vstart start 0 pwl(0 0 30u 0 30.001u {vddd})
Xsar clk rst_n start sqd trim6 trim5 trim4 trim3 trim2 trim1 trim0 srch done fail
+ lq_trim_sar_a vddd={vddd} vth={vddd/2}
* SQ into one sg13g2_buf_1 input on VDDD, whose output the search reads (as the hardened logic's input
* flop loads SQ)
Xdut vdd 0 vddd en trim6 trim5 trim4 trim3 trim2 trim1 trim0 srch io1 io2 sq lavender_quad
Xbsq sqd sq vddd 0 sg13g2_buf_1
Vio1 io1 o1 0
Vio2 io2 o2 0
Rl1 o1 cm 2k
Rl2 o2 cm 2k
Vcm cm 0 1.65
.csparam vl={vddd}
.save v(done) v(fail) v(srch) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sq)
.control
* uic: no operating point. With EN low the circuit's nodes are high impedance, and ngspice's operating
* point alternated between the analog and the event solution without end ('too many analog/event-driven
* solution alternations'); from all nodes at 0 V the supplies come up in under 0.2 us, before EN.
stop when v(done) > 0.6
tran 10n 400u 0 10n uic
let n = length(time) - 1
let done = floor(v(done)[n]/vl + 0.5)
let fail = floor(v(fail)[n]/vl + 0.5)
let code = 64*floor(v(trim6)[n]/vl + 0.5) + 32*floor(v(trim5)[n]/vl + 0.5)
let code = code + 16*floor(v(trim4)[n]/vl + 0.5) + 8*floor(v(trim3)[n]/vl + 0.5)
let code = code + 4*floor(v(trim2)[n]/vl + 0.5) + 2*floor(v(trim1)[n]/vl + 0.5)
let code = code + floor(v(trim0)[n]/vl + 0.5)
let t_done_us = time[n]*1e6
echo search_done = $&done
echo search_fail = $&fail
echo search_code = $&code
echo search_t_done_us = $&t_done_us
.endc
.end
