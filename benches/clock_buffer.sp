* Clock buffer on the converter's clock loads: 31 slices with the spine wire, the bank and the output register
.include cells/slice.spice
.include cells/bank.spice
.include cells/encoder.spice
.include cells/clock_buffer.spice

.param period=2n
* edges timed and the cycles averaged, by count
.param timed=3 first=1 cycles=3
.param lsb={(vrefh-vrefl)/32}

* supplies, the buffer on its own source so that its power is read alone
vsup supply 0 {vdd}
vbuffer buffer_supply 0 {vdd}
vhigh ref_high 0 {vrefh}
vlow ref_low 0 {vrefl}

* clock as converter.inc gives it, first rising edge at half a period
vclock clksrc 0 pulse 0 {vdd} {period/2} 50p 50p {period/2-50p} {period}
rclock clksrc clk 50

* Zero-volt sources between the buffer and its loads read the charge that each output delivers.
xclock clk spine_drive reg_drive buffer_supply 0 clock_buffer
vspine spine_drive clk_slices 0
vreg reg_drive clk_reg 0

* wire, the top's lumped spine and 300 um of clk_reg at the top's 0.2 fF/um
cspine clk_slices 0 106f
creg clk_reg 0 60f

* ladder, bias and the input a quarter LSB above tap 16, so that half the slices decide high
xladder ref_high ref_low
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ 0 ladder
xbias vbias supply 0 bias
cvbias vbias 0 100f
vinput insrc 0 {vrefl+16.25*lsb}
rinput insrc vin 200
cbus vin 0 106f

* slices at trim 1000 with cal low
xslice1 vin tap1 clk_slices vbias 0 0 0 0 supply decision1 supply 0 slice
xslice2 vin tap2 clk_slices vbias 0 0 0 0 supply decision2 supply 0 slice
xslice3 vin tap3 clk_slices vbias 0 0 0 0 supply decision3 supply 0 slice
xslice4 vin tap4 clk_slices vbias 0 0 0 0 supply decision4 supply 0 slice
xslice5 vin tap5 clk_slices vbias 0 0 0 0 supply decision5 supply 0 slice
xslice6 vin tap6 clk_slices vbias 0 0 0 0 supply decision6 supply 0 slice
xslice7 vin tap7 clk_slices vbias 0 0 0 0 supply decision7 supply 0 slice
xslice8 vin tap8 clk_slices vbias 0 0 0 0 supply decision8 supply 0 slice
xslice9 vin tap9 clk_slices vbias 0 0 0 0 supply decision9 supply 0 slice
xslice10 vin tap10 clk_slices vbias 0 0 0 0 supply decision10 supply 0 slice
xslice11 vin tap11 clk_slices vbias 0 0 0 0 supply decision11 supply 0 slice
xslice12 vin tap12 clk_slices vbias 0 0 0 0 supply decision12 supply 0 slice
xslice13 vin tap13 clk_slices vbias 0 0 0 0 supply decision13 supply 0 slice
xslice14 vin tap14 clk_slices vbias 0 0 0 0 supply decision14 supply 0 slice
xslice15 vin tap15 clk_slices vbias 0 0 0 0 supply decision15 supply 0 slice
xslice16 vin tap16 clk_slices vbias 0 0 0 0 supply decision16 supply 0 slice
xslice17 vin tap17 clk_slices vbias 0 0 0 0 supply decision17 supply 0 slice
xslice18 vin tap18 clk_slices vbias 0 0 0 0 supply decision18 supply 0 slice
xslice19 vin tap19 clk_slices vbias 0 0 0 0 supply decision19 supply 0 slice
xslice20 vin tap20 clk_slices vbias 0 0 0 0 supply decision20 supply 0 slice
xslice21 vin tap21 clk_slices vbias 0 0 0 0 supply decision21 supply 0 slice
xslice22 vin tap22 clk_slices vbias 0 0 0 0 supply decision22 supply 0 slice
xslice23 vin tap23 clk_slices vbias 0 0 0 0 supply decision23 supply 0 slice
xslice24 vin tap24 clk_slices vbias 0 0 0 0 supply decision24 supply 0 slice
xslice25 vin tap25 clk_slices vbias 0 0 0 0 supply decision25 supply 0 slice
xslice26 vin tap26 clk_slices vbias 0 0 0 0 supply decision26 supply 0 slice
xslice27 vin tap27 clk_slices vbias 0 0 0 0 supply decision27 supply 0 slice
xslice28 vin tap28 clk_slices vbias 0 0 0 0 supply decision28 supply 0 slice
xslice29 vin tap29 clk_slices vbias 0 0 0 0 supply decision29 supply 0 slice
xslice30 vin tap30 clk_slices vbias 0 0 0 0 supply decision30 supply 0 slice
xslice31 vin tap31 clk_slices vbias 0 0 0 0 supply decision31 supply 0 slice

* bank and encoder with its register, as the top places them
xbank
+ decision1 decision2 decision3 decision4 decision5 decision6 decision7 decision8 decision9 decision10 decision11
+ decision12 decision13 decision14 decision15 decision16 decision17 decision18 decision19 decision20 decision21
+ decision22 decision23 decision24 decision25 decision26 decision27 decision28 decision29 decision30 decision31
+ clk_reg
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ supply 0 bank
xencoder
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk_reg b4 b3 b2 b1 b0 supply 0 encoder

.options klu
.tran 5p {(first+cycles+0.5)*period} 0 20p

* edges of the timed cycle, 10 to 90 % on the spine
.meas tran pin_rise when v(clk)={vdd/2} rise={timed}
.meas tran spine_rise when v(clk_slices)={vdd/2} rise={timed}
.meas tran reg_rise when v(clk_reg)={vdd/2} rise={timed}
.meas tran pin_fall when v(clk)={vdd/2} fall={timed}
.meas tran spine_fall when v(clk_slices)={vdd/2} fall={timed}
.meas tran reg_fall when v(clk_reg)={vdd/2} fall={timed}
.meas tran spine_low when v(clk_slices)={0.1*vdd} rise={timed}
.meas tran spine_high when v(clk_slices)={0.9*vdd} rise={timed}
.meas tran spine_high_fall when v(clk_slices)={0.9*vdd} fall={timed}
.meas tran spine_low_fall when v(clk_slices)={0.1*vdd} fall={timed}
.meas tran reg_low when v(clk_reg)={0.1*vdd} rise={timed}
.meas tran reg_high when v(clk_reg)={0.9*vdd} rise={timed}

* Charge of one rising edge, counted from the pin's rising edge to its falling one. Both outputs lag the pin
* by 100 ps or more and settle within half a period, so the window holds their whole rising edge and no fall.
.meas tran spine_charge integ i(vspine) from={(timed-0.5)*period} to={timed*period}
.meas tran reg_charge integ i(vreg) from={(timed-0.5)*period} to={timed*period}
.meas tran buffer_current avg i(vbuffer) from={first*period} to={(first+cycles)*period}
.meas tran spine_peak max v(clk_slices) from={first*period} to={(first+cycles)*period}

.meas tran spine_delay_ps param='(spine_rise-pin_rise)*1e12'
.meas tran reg_delay_ps param='(reg_rise-pin_rise)*1e12'
.meas tran reg_lag_ps param='(reg_rise-spine_rise)*1e12'
.meas tran reg_lag_fall_ps param='(reg_fall-spine_fall)*1e12'
.meas tran spine_delay_fall_ps param='(spine_fall-pin_fall)*1e12'
.meas tran spine_rise_ps param='(spine_high-spine_low)*1e12'
.meas tran spine_fall_ps param='(spine_low_fall-spine_high_fall)*1e12'
.meas tran reg_rise_ps param='(reg_high-reg_low)*1e12'
.meas tran spine_load_ff param='spine_charge/vdd*1e15'
.meas tran reg_load_ff param='reg_charge/vdd*1e15'
.meas tran buffer_mw param='-buffer_current*vdd*1e3'
.meas tran spine_overshoot_mv param='(spine_peak-vdd)*1e3'

.control
set num_threads=1
save v(clk) v(clk_slices) v(clk_reg) v(buffer_supply) i(vbuffer) i(vspine) i(vreg)
run
quit
.endc
.end
