lavender-quad osc: the whole circuit at a fixed trim code, from enable until settled
* Figures (printed by the post script, lavender_quad.measure osc, from osc.raw): f_mhz, phase_deg,
* thd_io1_pct, amp_io1_ua, amp_io2_ua, idd_ua, over whole settled periods of Io1 and Io2; over the same
* periods, sq_edges_per_period (SQ's rising edges, as the trim search counts them: 1 where SQ follows the
* oscillation), z1_dc_mv (Z1's mean against VREF1) and z1_amp_mv (Z1's peak swing).
* EN rises at 2 us; start-up takes under 10 us at every corner, settling about 30 us more; 90 us
* leaves at least 40 settled periods.
.param code=64 srch=0
.include $ROOT/benches/lib/dut.inc
Vdd vdd 0 {vdd}
.save i(vio1) i(vio2) i(vdd) i(vddd) v(sq) v(vddd) v(xdut.z1) v(xdut.vref1)
.control
tran 5n 90u 0 5n
write osc.raw i(vio1) i(vio2) i(vdd) i(vddd) v(sq) v(vddd) v(xdut.z1) v(xdut.vref1)
.endc
.end
