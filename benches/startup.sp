lavender-quad startup: EN step at 2 us; envelope of Io1 until it stays above 90 % of its final amplitude
* Figure (post script, lavender_quad.measure startup): t90_us, from EN rising (2 us). The kick comes
* from the circuit itself: while EN is low Z1 and Z2 are held at VSS and every bias current is off;
* nothing in the deck adds noise or an initial condition.
.param code=64 srch=0
.include $ROOT/benches/lib/dut.inc
Vdd vdd 0 {vdd}
.save i(vio1)
.control
tran 5n 70u 0 5n
write startup.raw i(vio1)
.endc
.end
