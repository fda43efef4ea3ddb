* Appdrop ramp: 128 cycles, 0.65 to 1.05 V through 200 ohm, trims at 1000 and cal low
.include cells/slice.spice
.include cells/bank.spice
.include cells/encoder.spice
.include cells/appdrop.spice

.param fclk=500e6 vrefl=0.65 vrefh=1.05
.param period={1/fclk} lsb={(vrefh-vrefl)/32}
.param start={4*period} stop={start+128*period}
.include benches/converter.inc

* input: half an LSB beyond both ends, four samples a code, through 200 ohm
vsrc vsrc 0 pwl 0 {vrefl-lsb/2} {start} {vrefl-lsb/2} {stop} {vrefh+lsb/2}
rsrc vsrc vin 200

* KLU, reltol 1e-3 and a 100 ps step limit gave the same codes as the tight settings on a whole tt ramp
* of the first release's cells. trtol=25 (default 7) takes about 0.65 of the time: whole ramps at tt,
* ss_cold and ss_hot with the extracted slice gave 0 code errors and transitions within one ramp step
* of the runs without it.
.options klu reltol=1e-3 trtol=25
.tran 20p {stop+2.75*period} 0 100p
* the post adds the controller's power to this for power_mw
.meas tran analog_power_mw avg v(power) from={start} to={stop}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(b4) v(b3) v(b2) v(b1) v(b0) v(vsrc) v(supply) v(power)
run
wrdata codes.txt v(clk) v(b4) v(b3) v(b2) v(b1) v(b0) v(vsrc) v(supply)
* ngspice -b would run the .tran line a second time after this block
quit
.endc
.end
