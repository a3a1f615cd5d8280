lavender-quad ripple: a 50 mV peak-to-peak 24 MHz square through 10 ohm on VDD; spectra of Io1 and Io2
* Figure (post script, lavender_quad.measure ripple): spur_dbc, the largest line of Io1's and Io2's
* spectra other than the carrier and its harmonics, relative to that output's carrier (Blackman-Harris
* window over whole settled periods). The 24 MHz line is always scored as a spur, and the measurement
* fails if it falls inside a harmonic's main lobe (review case 3): so the bench runs at code 68, where
* f is about 1.02 MHz at the typical corner and 24 MHz lies near the middle between harmonics 23 and 24.
* No decoupling outside the macro. 1 ns steps at most: 41 points a ripple period.
.param code=68 srch=0
.include $ROOT/benches/lib/dut.inc
Vsq vsq 0 pulse({vdd-0.025} {vdd+0.025} 0 1n 1n {0.5/24meg-1n} {1/24meg})
Rrip vsq vdd 10
* the supply current is taken through the ripple source
.save i(vio1) i(vio2)
.control
tran 1n 90u 0 1n
write ripple.raw i(vio1) i(vio2)
.endc
.end
