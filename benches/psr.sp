lavender-quad psr: frequency pushing, the whole circuit at VDD 3.0, 3.3 and 3.6 V, code 64
* Figure (post script, lavender_quad.measure pushing): pushing_pct_per_v =
* |f(3.6 V) - f(3.0 V)| / f(3.3 V) / 0.6 V, each f over whole settled periods of Io1.
.param code=64 srch=0
.include $ROOT/benches/lib/dut.inc
Vdd vdd 0 3.0
.save i(vio1)
.control
tran 5n 70u 0 5n
write psr_lo.raw i(vio1)
alter vdd dc=3.3
tran 5n 70u 0 5n
write psr_nom.raw i(vio1)
alter vdd dc=3.6
tran 5n 70u 0 5n
write psr_hi.raw i(vio1)
.endc
.end
