* lq_trim_sar_a: the trim search lq_trim_sar (rtl/lq_trim_sar.sv) as an ngspice
* subcircuit with analog pins, run in Icarus through XSPICE d_cosim (simulation="ivlng").
*
* Inputs are 1.2 V logic (vddd) read at vth: CLK (20 MHz), RST_N, START, SQ.
* Outputs drive 0 / vddd: CODE6..CODE0, SRCH, DONE, FAIL.
*
* The Icarus image is lq_trim_sar_cosim.vvp (wrapper rtl/lq_trim_sar_cosim.sv), found
* by d_cosim relative to the working directory when the transient starts: the deck
* must 'cd $ROOT/build/rtl' in its .control before 'tran'. ngspice lowercases the
* netlist, so the file name is kept lowercase and relative.
*
* Timing, against a 50 ns clock period:
*   adc_bridge 100 ps  - input crossing to digital event (SQ edges are placed to the
*                        analog time point that sees the crossing, plus this)
*   d_cosim    1 ns    - clock to output of the Icarus model
*   dac_bridge 1 ns    - rise and fall of the analog trim lines

.subckt lq_trim_sar_a clk rst_n start sq code6 code5 code4 code3 code2 code1 code0
+ srch done fail vddd=1.2 vth=0.6

* inputs: one bridge, four bits, most significant first as in the wrapper's din[3:0]
ain [clk rst_n start sq] [d_clk d_rst_n d_start d_sq] lq_in
.model lq_in adc_bridge in_low={vth} in_high={vth} rise_delay=100p fall_delay=100p

* the search: one input vector din[3:0], one output vector dout[9:0]
asar [d_clk d_rst_n d_start d_sq]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_srch d_done d_fail] lq_sar
.model lq_sar d_cosim simulation="ivlng" sim_args=["lq_trim_sar_cosim.vvp"] delay=1n

* outputs: 0 / vddd lines, 1 ns edges
aout [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_srch d_done d_fail]
+ [code6 code5 code4 code3 code2 code1 code0 srch done fail] lq_out
.model lq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

.ends lq_trim_sar_a
