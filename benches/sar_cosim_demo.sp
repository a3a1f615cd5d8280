lavender-quad: trim search lq_trim_sar in ngspice through d_cosim (Icarus), behavioural oscillator
* The production search (rtl/lq_trim_sar.sv, Icarus via XSPICE d_cosim, simulation="ivlng")
* trims a behavioural oscillator with the product's trim law
*     f = fcal * sqrt((k0 + code + 0.5 - srch/2) / (k0 + cstar + 0.5)),  k0 = 10,
* whose exact 1.000 MHz code in use (srch = 0) is cstar. The search should return
* round(cstar). Printed: code, fail, t_search_us, f_mhz (measured from the sine after
* DONE, half-unit leg on), f_law_mhz (the law at that code).
*
* Needs env ROOT = the project's root. The .control compiles the Icarus image into
* $ROOT/build/rtl and runs the transient from there (d_cosim finds the .vvp relative
* to the working directory). The deck writes no other file.

.param vddd=1.2 k0=10 cstar=45.3 fcal=1e6
.csparam cstar={cstar}
.csparam k0={k0}
.csparam fcal={fcal}
.csparam vlogic={vddd}

.include $ROOT/benches/lib/lq_trim_sar_cosim.inc

* 20 MHz bench clock, 1.2 V logic
Vclk clk 0 pulse(0 {vddd} 0 1n 1n 24n 50n)
* reset released at 0.5 us; START: a 0.2 us pulse at 1 us
Vrst rst_n 0 pwl(0 0 500n 0 501n {vddd})
Vstart start 0 pwl(0 0 1u 0 1.001u {vddd} 1.2u {vddd} 1.201u 0)

* the search
Xsar clk rst_n start sq code6 code5 code4 code3 code2 code1 code0 srch done fail
+ lq_trim_sar_a vddd={vddd}

* behavioural oscillator: phase integrator. V(ph) is the phase in cycles, the current
* into 1 F the frequency in Hz; run gates it so that the operating point is ph = 0.
* Rph only gives ph a DC path (time constant 1e12 s).
Vrun run 0 pwl(0 0 100n 0 101n 1)
Bcode ncode 0 V = (64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3)
+ + 4*v(code2) + 2*v(code1) + v(code0)) / {vddd}
Bf 0 ph I = v(run) * {fcal} * sqrt(({k0} + v(ncode) + 0.5 - 0.5*v(srch)/{vddd})
+ / ({k0} + {cstar} + 0.5))
Cph ph 0 1
Rph ph 0 1e12
* the sine (Io1 in shape) and its squarer: a comparator with 1 mV offset, 1.2 V out
Bosc osc 0 V = sin(2*pi*v(ph))
Bsq sq 0 V = {vddd}/2 * (1 + tanh((v(osc) - 1m) / 5m))

.control
set num_threads=1
shell mkdir -p $ROOT/build/rtl
shell rm -f $ROOT/build/rtl/lq_trim_sar_cosim.vvp
shell iverilog -g2012 -o $ROOT/build/rtl/lq_trim_sar_cosim.vvp -s lq_trim_sar_cosim $ROOT/rtl/lq_trim_sar_cosim.sv $ROOT/rtl/lq_trim_sar.sv
cd $ROOT/build/rtl
* 2 ns steps at most: SQ edges reach the search within one step of the crossing
tran 2n 180u 0 2n
let t_done = -1
meas tran t_done when v(done)=0.6 rise=1
if t_done < 0
  echo ERROR: done never rose: the search did not complete
  quit 1
end
let n = length(time) - 1
let code = 64*floor(v(code6)[n]/vlogic + 0.5) + 32*floor(v(code5)[n]/vlogic + 0.5)
let code = code + 16*floor(v(code4)[n]/vlogic + 0.5) + 8*floor(v(code3)[n]/vlogic + 0.5)
let code = code + 4*floor(v(code2)[n]/vlogic + 0.5) + 2*floor(v(code1)[n]/vlogic + 0.5)
let code = code + floor(v(code0)[n]/vlogic + 0.5)
let fail = floor(v(fail)[n]/vlogic + 0.5)
let t_search_us = (t_done - 1u) * 1e6
* frequency in use: 10 periods of the sine, starting 2 us after DONE
let t_from = t_done + 2u
let t_a = -1
let t_b = -1
meas tran t_a when v(osc)=0 rise=1 from=$&t_from
meas tran t_b when v(osc)=0 rise=11 from=$&t_from
if t_b < 0
  echo ERROR: fewer than 11 periods after DONE
  quit 1
end
let f_mhz = 10 / (t_b - t_a) * 1e-6
let f_law_mhz = fcal * sqrt((k0 + code + 0.5) / (k0 + cstar + 0.5)) * 1e-6
echo cstar = $&cstar
echo code = $&code
echo fail = $&fail
echo t_search_us = $&t_search_us
echo f_mhz = $&f_mhz
echo f_law_mhz = $&f_law_mhz
quit 0
.endc
.end
