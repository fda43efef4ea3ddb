encoder_codes: thermometer codes 0..31..0 through the bank, the encoder and its register

.include cells/bank.spice
.include cells/encoder.spice

* t changes 0.4 ns before the bank's edge, as a decision resolved just before precharge does at ss_cold
.param period=2n lead=0.4n edge0=1n rdrive=1.5k
.param tstop={edge0 + 65*period}
.csparam period={period}
.csparam lead={lead}
.csparam edge0={edge0}
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

vsup vdd 0 {vdd}

* clock, rising edge n at edge0 + n*period; the bank takes code n at edge n and the register at edge n + 1
vclk clk_src 0 pulse(0 {vdd} {edge0 - 25p} 50p 50p {period/2 - 50p} {period})
rclk clk_src clk 50

* t_k is high while the code is k or more, with the code stepping up from 0 to 31 and back.
* The series resistor stands for the latch output stage and the capacitor for its wire.
vt1 t1_src 0 pulse(0 {vdd} {edge0 + 1*period - lead - 25p} 50p 50p {62*period - 50p} {2*tstop})
rt1 t1_src t1 {rdrive}
ct1 t1 0 10f
vt2 t2_src 0 pulse(0 {vdd} {edge0 + 2*period - lead - 25p} 50p 50p {60*period - 50p} {2*tstop})
rt2 t2_src t2 {rdrive}
ct2 t2 0 10f
vt3 t3_src 0 pulse(0 {vdd} {edge0 + 3*period - lead - 25p} 50p 50p {58*period - 50p} {2*tstop})
rt3 t3_src t3 {rdrive}
ct3 t3 0 10f
vt4 t4_src 0 pulse(0 {vdd} {edge0 + 4*period - lead - 25p} 50p 50p {56*period - 50p} {2*tstop})
rt4 t4_src t4 {rdrive}
ct4 t4 0 10f
vt5 t5_src 0 pulse(0 {vdd} {edge0 + 5*period - lead - 25p} 50p 50p {54*period - 50p} {2*tstop})
rt5 t5_src t5 {rdrive}
ct5 t5 0 10f
vt6 t6_src 0 pulse(0 {vdd} {edge0 + 6*period - lead - 25p} 50p 50p {52*period - 50p} {2*tstop})
rt6 t6_src t6 {rdrive}
ct6 t6 0 10f
vt7 t7_src 0 pulse(0 {vdd} {edge0 + 7*period - lead - 25p} 50p 50p {50*period - 50p} {2*tstop})
rt7 t7_src t7 {rdrive}
ct7 t7 0 10f
vt8 t8_src 0 pulse(0 {vdd} {edge0 + 8*period - lead - 25p} 50p 50p {48*period - 50p} {2*tstop})
rt8 t8_src t8 {rdrive}
ct8 t8 0 10f
vt9 t9_src 0 pulse(0 {vdd} {edge0 + 9*period - lead - 25p} 50p 50p {46*period - 50p} {2*tstop})
rt9 t9_src t9 {rdrive}
ct9 t9 0 10f
vt10 t10_src 0 pulse(0 {vdd} {edge0 + 10*period - lead - 25p} 50p 50p {44*period - 50p} {2*tstop})
rt10 t10_src t10 {rdrive}
ct10 t10 0 10f
vt11 t11_src 0 pulse(0 {vdd} {edge0 + 11*period - lead - 25p} 50p 50p {42*period - 50p} {2*tstop})
rt11 t11_src t11 {rdrive}
ct11 t11 0 10f
vt12 t12_src 0 pulse(0 {vdd} {edge0 + 12*period - lead - 25p} 50p 50p {40*period - 50p} {2*tstop})
rt12 t12_src t12 {rdrive}
ct12 t12 0 10f
vt13 t13_src 0 pulse(0 {vdd} {edge0 + 13*period - lead - 25p} 50p 50p {38*period - 50p} {2*tstop})
rt13 t13_src t13 {rdrive}
ct13 t13 0 10f
vt14 t14_src 0 pulse(0 {vdd} {edge0 + 14*period - lead - 25p} 50p 50p {36*period - 50p} {2*tstop})
rt14 t14_src t14 {rdrive}
ct14 t14 0 10f
vt15 t15_src 0 pulse(0 {vdd} {edge0 + 15*period - lead - 25p} 50p 50p {34*period - 50p} {2*tstop})
rt15 t15_src t15 {rdrive}
ct15 t15 0 10f
vt16 t16_src 0 pulse(0 {vdd} {edge0 + 16*period - lead - 25p} 50p 50p {32*period - 50p} {2*tstop})
rt16 t16_src t16 {rdrive}
ct16 t16 0 10f
vt17 t17_src 0 pulse(0 {vdd} {edge0 + 17*period - lead - 25p} 50p 50p {30*period - 50p} {2*tstop})
rt17 t17_src t17 {rdrive}
ct17 t17 0 10f
vt18 t18_src 0 pulse(0 {vdd} {edge0 + 18*period - lead - 25p} 50p 50p {28*period - 50p} {2*tstop})
rt18 t18_src t18 {rdrive}
ct18 t18 0 10f
vt19 t19_src 0 pulse(0 {vdd} {edge0 + 19*period - lead - 25p} 50p 50p {26*period - 50p} {2*tstop})
rt19 t19_src t19 {rdrive}
ct19 t19 0 10f
vt20 t20_src 0 pulse(0 {vdd} {edge0 + 20*period - lead - 25p} 50p 50p {24*period - 50p} {2*tstop})
rt20 t20_src t20 {rdrive}
ct20 t20 0 10f
vt21 t21_src 0 pulse(0 {vdd} {edge0 + 21*period - lead - 25p} 50p 50p {22*period - 50p} {2*tstop})
rt21 t21_src t21 {rdrive}
ct21 t21 0 10f
vt22 t22_src 0 pulse(0 {vdd} {edge0 + 22*period - lead - 25p} 50p 50p {20*period - 50p} {2*tstop})
rt22 t22_src t22 {rdrive}
ct22 t22 0 10f
vt23 t23_src 0 pulse(0 {vdd} {edge0 + 23*period - lead - 25p} 50p 50p {18*period - 50p} {2*tstop})
rt23 t23_src t23 {rdrive}
ct23 t23 0 10f
vt24 t24_src 0 pulse(0 {vdd} {edge0 + 24*period - lead - 25p} 50p 50p {16*period - 50p} {2*tstop})
rt24 t24_src t24 {rdrive}
ct24 t24 0 10f
vt25 t25_src 0 pulse(0 {vdd} {edge0 + 25*period - lead - 25p} 50p 50p {14*period - 50p} {2*tstop})
rt25 t25_src t25 {rdrive}
ct25 t25 0 10f
vt26 t26_src 0 pulse(0 {vdd} {edge0 + 26*period - lead - 25p} 50p 50p {12*period - 50p} {2*tstop})
rt26 t26_src t26 {rdrive}
ct26 t26 0 10f
vt27 t27_src 0 pulse(0 {vdd} {edge0 + 27*period - lead - 25p} 50p 50p {10*period - 50p} {2*tstop})
rt27 t27_src t27 {rdrive}
ct27 t27 0 10f
vt28 t28_src 0 pulse(0 {vdd} {edge0 + 28*period - lead - 25p} 50p 50p {8*period - 50p} {2*tstop})
rt28 t28_src t28 {rdrive}
ct28 t28 0 10f
vt29 t29_src 0 pulse(0 {vdd} {edge0 + 29*period - lead - 25p} 50p 50p {6*period - 50p} {2*tstop})
rt29 t29_src t29 {rdrive}
ct29 t29 0 10f
vt30 t30_src 0 pulse(0 {vdd} {edge0 + 30*period - lead - 25p} 50p 50p {4*period - 50p} {2*tstop})
rt30 t30_src t30 {rdrive}
ct30 t30 0 10f
vt31 t31_src 0 pulse(0 {vdd} {edge0 + 31*period - lead - 25p} 50p 50p {2*period - 50p} {2*tstop})
rt31 t31_src t31 {rdrive}
ct31 t31 0 10f

xbank
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ vdd 0 bank
xenc
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ clk b4 b3 b2 b1 b0 vdd 0 encoder

* logic only, so the converter benches' looser settings serve
.options klu reltol=1e-3
.tran 20p {tstop} 0 40p
.save v(clk) v(b4) v(b3) v(b2) v(b1) v(b0) v(xenc.d3) v(xenc.d2) v(xenc.d1) v(xenc.d0)
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
.save v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)

.control
run

* a run that stopped short counts every code as wrong
let errors = 0
let worst = 0
let last = length(time) - 1
let n = 0
if time[last] lt tstop - 1p
  let errors = 64
  let n = 64
end

while n lt 64
  if n lt 32
    let code = n
  else
    let code = 63 - n
  end
  let edge = edge0 + n*period

  * register output read half a period after the next edge, stable over 200 ps
  let window = (time gt edge + 1.5*period - 100p) * (time lt edge + 1.5*period + 100p)
  let wrong = 0
  let bit = 0
  while bit lt 5
    set index = "$&bit"
    let expected = floor(code/2^bit) - 2*floor(code/2^(bit + 1))
    let high = vecmax(window * (v(b$index) gt vhalf))
    let low = vecmax(window * (v(b$index) lt vhalf))
    let right = expected*high*(1 - low) + (1 - expected)*low*(1 - high)
    let wrong = wrong + 1 - right
    let bit = bit + 1
  end

  * the changing input must cross before the bank's edge, and the register inputs must settle
  * within the cycle after it; an input that never switched makes the code wrong
  let changed = 0
  if n gt 0 and n lt 32
    let changed = n
  end
  if n gt 32
    let changed = 64 - n
  end
  if changed gt 0
    set input = "$&changed"
    let before = (time gt edge - lead - 150p) * (time lt edge)
    if n lt 32
      let crossing = vecmax(before * (v(t$input) lt vhalf) * time)
    else
      let crossing = vecmax(before * (v(t$input) gt vhalf) * time)
    end
    if crossing gt edge - 10p
      let wrong = wrong + 1
    end
    let after = (time gt edge) * (time lt edge + period)
    let settled = edge
    let bit = 0
    while bit lt 4
      set index = "$&bit"
      let expected = floor(code/2^bit) - 2*floor(code/2^(bit + 1))
      let off = expected*(v(xenc.d$index) lt vhalf) + (1 - expected)*(v(xenc.d$index) gt vhalf)
      let latest = vecmax(after * off * time)
      if latest gt settled
        let settled = latest
      end
      let bit = bit + 1
    end
    if settled - edge gt worst
      let worst = settled - edge
    end
  end
  if wrong gt 0
    let errors = errors + 1
  end
  let n = n + 1
end

let clk_to_d_ps = worst*1e12
echo "encoder_errors = $&errors"
echo "clk_to_d_ps = $&clk_to_d_ps"
* ngspice -b would run the .tran line a second time after this block
quit
.endc

.end
