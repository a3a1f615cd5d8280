lavender-quad psr_vddd: frequency pushing from VDDD, the whole circuit at VDDD 1.08, 1.20 and 1.32 V, code 64
* The specification's pushing row names no supply; the macro has two, and VDDD (the 1.2 V domain of the
* logic ports and of the trim DAC's switches) ranges over 1.08 to 1.32 V. VDD is held at 3.3 V (the
* corner's); EN, TRIM and SRCH come through sg13g2_buf_1 cells on VDDD (benches/lib/dut.inc), so their
* high level moves with it.
* Figure (post script, lavender_quad.measure pushing): pushing_pct_per_v =
* |f(1.32 V) - f(1.08 V)| / f(1.20 V) / 0.24 V, each f over whole settled periods of Io1.
.param code=64 srch=0
.include $ROOT/benches/lib/dut.inc
Vdd vdd 0 {vdd}
.save i(vio1)
.control
alter vddd dc=1.08
tran 5n 70u 0 5n
write psr_vddd_lo.raw i(vio1)
alter vddd dc=1.2
tran 5n 70u 0 5n
write psr_vddd_nom.raw i(vio1)
alter vddd dc=1.32
tran 5n 70u 0 5n
write psr_vddd_hi.raw i(vio1)
.endc
.end
