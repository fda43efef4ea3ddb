late_decision: decisions close to a threshold through the bank, the encoder and the register

.include cells/slice.spice
.include cells/bias.spice
.include cells/clock_buffer.spice
.include cells/dff.spice
.include cells/bank.spice
.include cells/encoder.spice

.param whole=0 tap=4 vtap=0.7 kick=0.03 rdrive=1.5k cothers=600f cflops=500f
.param lowcoarse=0 lowfine=0 highcoarse=0 highfine=0
.param period=2n edge0=1n settle=1n change=1.6n
.csparam period={period}
.csparam edge0={edge0}
.csparam settle={settle}
.csparam change={change}
.csparam tap={tap}
.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam vrefl={vrefl}
.csparam vrefh={vrefh}

vsup vdd 0 {vdd}
vground vss 0 0
xbias vbias vdd vss bias
cvbias vbias vss 100f

* tap through the ladder's mid source resistance, input through the bus source
vtapsrc tapsrc 0 {vtap}
rtap tapsrc tap 50
rin insrc vin 200

* Edge n rises at edge0 + n*period. A kick low at edge 0 sets the previous decision for the trial
* after a low one at edge 1, and a kick high at edge 2 the one for the trial after a high one at
* edge 3. The input leaves a kick a time settle after its edge, once the kick's decision is made,
* and leaves the first trial a time change after its edge, once precharge has begun.
vinsrc insrc 0 pwl(
+ 0 {vtap + lowcoarse + lowfine - kick}
+ {edge0 + settle} {vtap + lowcoarse + lowfine - kick}
+ {edge0 + settle + 100p} {vtap + lowcoarse + lowfine}
+ {edge0 + period + change} {vtap + lowcoarse + lowfine}
+ {edge0 + period + change + 100p} {vtap + highcoarse + highfine + kick}
+ {edge0 + 2*period + settle} {vtap + highcoarse + highfine + kick}
+ {edge0 + 2*period + settle + 100p} {vtap + highcoarse + highfine})

* clock through 50 ohm into the converter's clock buffer, with the top's wire on clk_reg
vclock clocksrc 0 pulse 0 {vdd} {edge0} 50p 50p {period/2 - 50p} {period}
rclock clocksrc clk 50
xclock clk clk_slices clk_reg vdd vss clock_buffer
creg clk_reg vss 60f

* The spine carries the top's lumped wire and the clock pins of the 30 slices left out, each taking
* the charge that this slice's pin takes over its rising edge.
cspine clk_slices vss 106f
cothers clk_slices vss {cothers}
vpin clk_slices slice_clk 0

* trim 1000, cal low
xslice vin tap slice_clk vbias vss vss vss vss vdd decision vdd vss slice

.if (whole == 1)

* The slice drives the bank input of its own tap. The others are held through a latch's output
* resistance, high below the slice's tap and low above, so the code can only be tap - 1 or tap.
vt1 t1_src 0 {vdd*(1 < tap)}
rt1 t1_src t1 {tap == 1 ? 1e12 : rdrive}
rs1 decision t1 {tap == 1 ? 1 : 1e12}
ct1 t1 vss 10f
vt2 t2_src 0 {vdd*(2 < tap)}
rt2 t2_src t2 {tap == 2 ? 1e12 : rdrive}
rs2 decision t2 {tap == 2 ? 1 : 1e12}
ct2 t2 vss 10f
vt3 t3_src 0 {vdd*(3 < tap)}
rt3 t3_src t3 {tap == 3 ? 1e12 : rdrive}
rs3 decision t3 {tap == 3 ? 1 : 1e12}
ct3 t3 vss 10f
vt4 t4_src 0 {vdd*(4 < tap)}
rt4 t4_src t4 {tap == 4 ? 1e12 : rdrive}
rs4 decision t4 {tap == 4 ? 1 : 1e12}
ct4 t4 vss 10f
vt5 t5_src 0 {vdd*(5 < tap)}
rt5 t5_src t5 {tap == 5 ? 1e12 : rdrive}
rs5 decision t5 {tap == 5 ? 1 : 1e12}
ct5 t5 vss 10f
vt6 t6_src 0 {vdd*(6 < tap)}
rt6 t6_src t6 {tap == 6 ? 1e12 : rdrive}
rs6 decision t6 {tap == 6 ? 1 : 1e12}
ct6 t6 vss 10f
vt7 t7_src 0 {vdd*(7 < tap)}
rt7 t7_src t7 {tap == 7 ? 1e12 : rdrive}
rs7 decision t7 {tap == 7 ? 1 : 1e12}
ct7 t7 vss 10f
vt8 t8_src 0 {vdd*(8 < tap)}
rt8 t8_src t8 {tap == 8 ? 1e12 : rdrive}
rs8 decision t8 {tap == 8 ? 1 : 1e12}
ct8 t8 vss 10f
vt9 t9_src 0 {vdd*(9 < tap)}
rt9 t9_src t9 {tap == 9 ? 1e12 : rdrive}
rs9 decision t9 {tap == 9 ? 1 : 1e12}
ct9 t9 vss 10f
vt10 t10_src 0 {vdd*(10 < tap)}
rt10 t10_src t10 {tap == 10 ? 1e12 : rdrive}
rs10 decision t10 {tap == 10 ? 1 : 1e12}
ct10 t10 vss 10f
vt11 t11_src 0 {vdd*(11 < tap)}
rt11 t11_src t11 {tap == 11 ? 1e12 : rdrive}
rs11 decision t11 {tap == 11 ? 1 : 1e12}
ct11 t11 vss 10f
vt12 t12_src 0 {vdd*(12 < tap)}
rt12 t12_src t12 {tap == 12 ? 1e12 : rdrive}
rs12 decision t12 {tap == 12 ? 1 : 1e12}
ct12 t12 vss 10f
vt13 t13_src 0 {vdd*(13 < tap)}
rt13 t13_src t13 {tap == 13 ? 1e12 : rdrive}
rs13 decision t13 {tap == 13 ? 1 : 1e12}
ct13 t13 vss 10f
vt14 t14_src 0 {vdd*(14 < tap)}
rt14 t14_src t14 {tap == 14 ? 1e12 : rdrive}
rs14 decision t14 {tap == 14 ? 1 : 1e12}
ct14 t14 vss 10f
vt15 t15_src 0 {vdd*(15 < tap)}
rt15 t15_src t15 {tap == 15 ? 1e12 : rdrive}
rs15 decision t15 {tap == 15 ? 1 : 1e12}
ct15 t15 vss 10f
vt16 t16_src 0 {vdd*(16 < tap)}
rt16 t16_src t16 {tap == 16 ? 1e12 : rdrive}
rs16 decision t16 {tap == 16 ? 1 : 1e12}
ct16 t16 vss 10f
vt17 t17_src 0 {vdd*(17 < tap)}
rt17 t17_src t17 {tap == 17 ? 1e12 : rdrive}
rs17 decision t17 {tap == 17 ? 1 : 1e12}
ct17 t17 vss 10f
vt18 t18_src 0 {vdd*(18 < tap)}
rt18 t18_src t18 {tap == 18 ? 1e12 : rdrive}
rs18 decision t18 {tap == 18 ? 1 : 1e12}
ct18 t18 vss 10f
vt19 t19_src 0 {vdd*(19 < tap)}
rt19 t19_src t19 {tap == 19 ? 1e12 : rdrive}
rs19 decision t19 {tap == 19 ? 1 : 1e12}
ct19 t19 vss 10f
vt20 t20_src 0 {vdd*(20 < tap)}
rt20 t20_src t20 {tap == 20 ? 1e12 : rdrive}
rs20 decision t20 {tap == 20 ? 1 : 1e12}
ct20 t20 vss 10f
vt21 t21_src 0 {vdd*(21 < tap)}
rt21 t21_src t21 {tap == 21 ? 1e12 : rdrive}
rs21 decision t21 {tap == 21 ? 1 : 1e12}
ct21 t21 vss 10f
vt22 t22_src 0 {vdd*(22 < tap)}
rt22 t22_src t22 {tap == 22 ? 1e12 : rdrive}
rs22 decision t22 {tap == 22 ? 1 : 1e12}
ct22 t22 vss 10f
vt23 t23_src 0 {vdd*(23 < tap)}
rt23 t23_src t23 {tap == 23 ? 1e12 : rdrive}
rs23 decision t23 {tap == 23 ? 1 : 1e12}
ct23 t23 vss 10f
vt24 t24_src 0 {vdd*(24 < tap)}
rt24 t24_src t24 {tap == 24 ? 1e12 : rdrive}
rs24 decision t24 {tap == 24 ? 1 : 1e12}
ct24 t24 vss 10f
vt25 t25_src 0 {vdd*(25 < tap)}
rt25 t25_src t25 {tap == 25 ? 1e12 : rdrive}
rs25 decision t25 {tap == 25 ? 1 : 1e12}
ct25 t25 vss 10f
vt26 t26_src 0 {vdd*(26 < tap)}
rt26 t26_src t26 {tap == 26 ? 1e12 : rdrive}
rs26 decision t26 {tap == 26 ? 1 : 1e12}
ct26 t26 vss 10f
vt27 t27_src 0 {vdd*(27 < tap)}
rt27 t27_src t27 {tap == 27 ? 1e12 : rdrive}
rs27 decision t27 {tap == 27 ? 1 : 1e12}
ct27 t27 vss 10f
vt28 t28_src 0 {vdd*(28 < tap)}
rt28 t28_src t28 {tap == 28 ? 1e12 : rdrive}
rs28 decision t28 {tap == 28 ? 1 : 1e12}
ct28 t28 vss 10f
vt29 t29_src 0 {vdd*(29 < tap)}
rt29 t29_src t29 {tap == 29 ? 1e12 : rdrive}
rs29 decision t29 {tap == 29 ? 1 : 1e12}
ct29 t29 vss 10f
vt30 t30_src 0 {vdd*(30 < tap)}
rt30 t30_src t30 {tap == 30 ? 1e12 : rdrive}
rs30 decision t30 {tap == 30 ? 1 : 1e12}
ct30 t30 vss 10f
vt31 t31_src 0 {vdd*(31 < tap)}
rt31 t31_src t31 {tap == 31 ? 1e12 : rdrive}
rs31 decision t31 {tap == 31 ? 1 : 1e12}
ct31 t31 vss 10f

* The slice's own bank flip-flop is the only one simulated. The other banked outputs are held as
* their inputs are, and the 30 bank flip-flops left out load clk_reg with their clock pins' charge.
xflop_whole decision clk_reg_flop banked vdd vss dff
vflop_whole clk_reg clk_reg_flop 0
cflop_whole clk_reg vss {cflops*30/35}
cw_banked banked vss {(tap == 8 || tap == 16 || tap == 24) ? 10f : 4f}
vtb1 tb1_src 0 {vdd*(1 < tap)}
rtb1 tb1_src tb1 {tap == 1 ? 1e12 : 1}
rq1 banked tb1 {tap == 1 ? 1 : 1e12}
vtb2 tb2_src 0 {vdd*(2 < tap)}
rtb2 tb2_src tb2 {tap == 2 ? 1e12 : 1}
rq2 banked tb2 {tap == 2 ? 1 : 1e12}
vtb3 tb3_src 0 {vdd*(3 < tap)}
rtb3 tb3_src tb3 {tap == 3 ? 1e12 : 1}
rq3 banked tb3 {tap == 3 ? 1 : 1e12}
vtb4 tb4_src 0 {vdd*(4 < tap)}
rtb4 tb4_src tb4 {tap == 4 ? 1e12 : 1}
rq4 banked tb4 {tap == 4 ? 1 : 1e12}
vtb5 tb5_src 0 {vdd*(5 < tap)}
rtb5 tb5_src tb5 {tap == 5 ? 1e12 : 1}
rq5 banked tb5 {tap == 5 ? 1 : 1e12}
vtb6 tb6_src 0 {vdd*(6 < tap)}
rtb6 tb6_src tb6 {tap == 6 ? 1e12 : 1}
rq6 banked tb6 {tap == 6 ? 1 : 1e12}
vtb7 tb7_src 0 {vdd*(7 < tap)}
rtb7 tb7_src tb7 {tap == 7 ? 1e12 : 1}
rq7 banked tb7 {tap == 7 ? 1 : 1e12}
vtb8 tb8_src 0 {vdd*(8 < tap)}
rtb8 tb8_src tb8 {tap == 8 ? 1e12 : 1}
rq8 banked tb8 {tap == 8 ? 1 : 1e12}
vtb9 tb9_src 0 {vdd*(9 < tap)}
rtb9 tb9_src tb9 {tap == 9 ? 1e12 : 1}
rq9 banked tb9 {tap == 9 ? 1 : 1e12}
vtb10 tb10_src 0 {vdd*(10 < tap)}
rtb10 tb10_src tb10 {tap == 10 ? 1e12 : 1}
rq10 banked tb10 {tap == 10 ? 1 : 1e12}
vtb11 tb11_src 0 {vdd*(11 < tap)}
rtb11 tb11_src tb11 {tap == 11 ? 1e12 : 1}
rq11 banked tb11 {tap == 11 ? 1 : 1e12}
vtb12 tb12_src 0 {vdd*(12 < tap)}
rtb12 tb12_src tb12 {tap == 12 ? 1e12 : 1}
rq12 banked tb12 {tap == 12 ? 1 : 1e12}
vtb13 tb13_src 0 {vdd*(13 < tap)}
rtb13 tb13_src tb13 {tap == 13 ? 1e12 : 1}
rq13 banked tb13 {tap == 13 ? 1 : 1e12}
vtb14 tb14_src 0 {vdd*(14 < tap)}
rtb14 tb14_src tb14 {tap == 14 ? 1e12 : 1}
rq14 banked tb14 {tap == 14 ? 1 : 1e12}
vtb15 tb15_src 0 {vdd*(15 < tap)}
rtb15 tb15_src tb15 {tap == 15 ? 1e12 : 1}
rq15 banked tb15 {tap == 15 ? 1 : 1e12}
vtb16 tb16_src 0 {vdd*(16 < tap)}
rtb16 tb16_src tb16 {tap == 16 ? 1e12 : 1}
rq16 banked tb16 {tap == 16 ? 1 : 1e12}
vtb17 tb17_src 0 {vdd*(17 < tap)}
rtb17 tb17_src tb17 {tap == 17 ? 1e12 : 1}
rq17 banked tb17 {tap == 17 ? 1 : 1e12}
vtb18 tb18_src 0 {vdd*(18 < tap)}
rtb18 tb18_src tb18 {tap == 18 ? 1e12 : 1}
rq18 banked tb18 {tap == 18 ? 1 : 1e12}
vtb19 tb19_src 0 {vdd*(19 < tap)}
rtb19 tb19_src tb19 {tap == 19 ? 1e12 : 1}
rq19 banked tb19 {tap == 19 ? 1 : 1e12}
vtb20 tb20_src 0 {vdd*(20 < tap)}
rtb20 tb20_src tb20 {tap == 20 ? 1e12 : 1}
rq20 banked tb20 {tap == 20 ? 1 : 1e12}
vtb21 tb21_src 0 {vdd*(21 < tap)}
rtb21 tb21_src tb21 {tap == 21 ? 1e12 : 1}
rq21 banked tb21 {tap == 21 ? 1 : 1e12}
vtb22 tb22_src 0 {vdd*(22 < tap)}
rtb22 tb22_src tb22 {tap == 22 ? 1e12 : 1}
rq22 banked tb22 {tap == 22 ? 1 : 1e12}
vtb23 tb23_src 0 {vdd*(23 < tap)}
rtb23 tb23_src tb23 {tap == 23 ? 1e12 : 1}
rq23 banked tb23 {tap == 23 ? 1 : 1e12}
vtb24 tb24_src 0 {vdd*(24 < tap)}
rtb24 tb24_src tb24 {tap == 24 ? 1e12 : 1}
rq24 banked tb24 {tap == 24 ? 1 : 1e12}
vtb25 tb25_src 0 {vdd*(25 < tap)}
rtb25 tb25_src tb25 {tap == 25 ? 1e12 : 1}
rq25 banked tb25 {tap == 25 ? 1 : 1e12}
vtb26 tb26_src 0 {vdd*(26 < tap)}
rtb26 tb26_src tb26 {tap == 26 ? 1e12 : 1}
rq26 banked tb26 {tap == 26 ? 1 : 1e12}
vtb27 tb27_src 0 {vdd*(27 < tap)}
rtb27 tb27_src tb27 {tap == 27 ? 1e12 : 1}
rq27 banked tb27 {tap == 27 ? 1 : 1e12}
vtb28 tb28_src 0 {vdd*(28 < tap)}
rtb28 tb28_src tb28 {tap == 28 ? 1e12 : 1}
rq28 banked tb28 {tap == 28 ? 1 : 1e12}
vtb29 tb29_src 0 {vdd*(29 < tap)}
rtb29 tb29_src tb29 {tap == 29 ? 1e12 : 1}
rq29 banked tb29 {tap == 29 ? 1 : 1e12}
vtb30 tb30_src 0 {vdd*(30 < tap)}
rtb30 tb30_src tb30 {tap == 30 ? 1e12 : 1}
rq30 banked tb30 {tap == 30 ? 1 : 1e12}
vtb31 tb31_src 0 {vdd*(31 < tap)}
rtb31 tb31_src tb31 {tap == 31 ? 1e12 : 1}
rq31 banked tb31 {tap == 31 ? 1 : 1e12}
xencoder
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ clk_reg b4 b3 b2 b1 b0 vdd vss encoder

.else

* The search runs the slice with its own bank flip-flop only, the other 35 flip-flops on clk_reg
* each taking the charge that this one's clock pin takes over its rising edge. The whole bank and
* encoder cost about ten times as much a step.
cdecision decision vss 10f
vflop clk_reg flop_clk 0
xflop decision flop_clk banked vdd vss dff
cbanked banked vss 10f
cflop_others clk_reg vss {cflops}

.endif

.control

* clock pin charge, 10 to 90 %, and the slice's clock edges
save v(slice_clk) v(clk_reg) i(vpin) i(vflop)
let stop = edge0 + period
set stop = "$&stop"
tran 5p $stop
let points = length(time)
let index = vector(points)
let rising = time lt edge0 + period/2
let before10 = vecmax((v(slice_clk) lt 0.1*supply)*rising*index)
let before90 = vecmax((v(slice_clk) lt 0.9*supply)*rising*index)
let charge = integ(i(vpin))
let pin = (charge[before90] - charge[before10])/(v(slice_clk)[before90] - v(slice_clk)[before10])
let before10 = vecmax((v(clk_reg) lt 0.1*supply)*rising*index)
let before90 = vecmax((v(clk_reg) lt 0.9*supply)*rising*index)
let charge = integ(i(vflop))
let flop = (charge[before90] - charge[before10])/(v(clk_reg)[before90] - v(clk_reg)[before10])
let signal = v(slice_clk) - vhalf
let rises = (signal[0,points-2] le 0)*(signal[1,points-1] gt 0)*(time[0,points-2] lt edge0 + period/2)
let first = vecmax(rises*vector(points - 1))
let falls = (signal[0,points-2] gt 0)*(signal[1,points-1] le 0)*(time[0,points-2] ge edge0 + period/2)
let last = vecmax(falls*vector(points - 1))
let measured = (pin gt 1f)*(pin lt 1p)*(flop gt 0.1f)*(flop lt 1p)*(first gt 0)*(last gt 0)
let settle = time[first] - signal[first]*(time[first + 1] - time[first])/(signal[first + 1] - signal[first]) - edge0 + 750p
let change = time[last] - signal[last]*(time[last + 1] - time[last])/(signal[last + 1] - signal[last]) - edge0 + 100p
let others = 30*pin
let flops = 35*flop
set pin = "$&pin"
set flop = "$&flop"
set others = "$&others"
set flops = "$&flops"
set settle = "$&settle"
set change = "$&change"
set measured = "$&measured"
destroy all
delete all
alterparam cothers = $others
alterparam cflops = $flops

* The input leaves a kick 750 ps after the slice's clock rises, when a kick's decision is long made,
* so that a trial's input settles for 1.25 ns. It leaves a trial 100 ps after precharge begins, since
* a trial's decision may resolve until then.
if $measured
  alterparam settle = $settle
  alterparam change = $change
end

* The search starts 4 mV either side of the tap and halves 14 times, to 0.49 uV. The thresholds lay
* 0.30 to 0.97 mV above their taps at every corner and tap (run of .ci/run on a clean clone of
* 3630683), and a threshold beyond the first bracket fails the run below.
let halvings = 14
let bracket = 0.004
let cases = halvings
let wrong = 1 - $measured
let unjudged = 1 - $measured
let bank_misses = 0
let search_trials = 0
let whole_trials = 0
let latest = 0
let latest_whole = 0
let earliest = 1
let clk_to_q = 0
let clk_to_q_least = 1
let flop_clk_to_q = 0
let lag_low = 1
let lag_high = -1
let search_lag = 0
let slice_delay = 0
let offsets_low = vector(cases)*0
let offsets_high = vector(cases)*0
let late_low = vector(cases)*0
let late_high = vector(cases)*0
let case = 0

* one tap a run, set by the row (taps 4, 8, 16, 20 and 24)
let k = tap
set tap = "$&k"
let vtap = vrefl + (vrefh - vrefl)*k/32
set vtap = "$&vtap"
alterparam vtap = $vtap
let low_after_low = -bracket
let high_after_low = bracket
let low_after_high = -bracket
let high_after_high = bracket
let latest_after_low = 0
let latest_after_high = 0
let run = 0

* The halvings run the search fixture. A last run takes the two offsets whose decisions came latest
* at 2 uV or more from their thresholds through the whole bank, encoder and register. The whole
* fixture's thresholds differ from the search's by a fraction of a microvolt or more, so closer
* offsets may keep their previous decisions there.
while run le halvings
  let whole = run eq halvings
  if whole
    let threshold_low = (low_after_low + high_after_low)/2
    let threshold_high = (low_after_high + high_after_high)/2
    let offset_low = high_after_low
    let offset_high = low_after_high
    let picked_low = 0
    let picked_high = 0
    let row = 0
    while row lt case
      set row = "$&row"
      if offsets_low[$row] - threshold_low ge 2u and late_low[$row] gt picked_low
        let offset_low = offsets_low[$row]
        let picked_low = late_low[$row]
      end
      if threshold_high - offsets_high[$row] ge 2u and late_high[$row] gt picked_high
        let offset_high = offsets_high[$row]
        let picked_high = late_high[$row]
      end
      let row = row + 1
    end
    let stop = edge0 + 5*period + period/2 + 200p
    alterparam whole = 1
    save v(decision) v(slice_clk) v(clk_reg) v(tb$tap) v(b4) v(b3) v(b2) v(b1) v(b0)
  else
    let offset_low = (low_after_low + high_after_low)/2
    let offset_high = (low_after_high + high_after_high)/2
    let stop = edge0 + 4*period + period/2 + 200p
    alterparam whole = 0
    save v(decision) v(slice_clk) v(clk_reg) v(banked)
  end
  set stop = "$&stop"

  * Offsets go to alterparam in two parts, since it keeps six digits of a value.
  let coarse = floor(offset_low*1e5)/1e5
  let fine = offset_low - coarse
  set coarse = "$&coarse"
  set fine = "$&fine"
  alterparam lowcoarse = $coarse
  alterparam lowfine = $fine
  let coarse = floor(offset_high*1e5)/1e5
  let fine = offset_high - coarse
  set coarse = "$&coarse"
  set fine = "$&fine"
  alterparam highcoarse = $coarse
  alterparam highfine = $fine
  reset
  tran 10p $stop 0 50p

  let points = length(time)
  let index = vector(points)
  let steps = vector(points - 1)
  let failed = time[points - 1] lt ($stop - 1p)

  * clock edges 0 to 4, the slice's falling ones up to 2
  let slice_rise = vector(5)*0
  let slice_fall = vector(5)*0
  let bank_rise = vector(5)*0
  let edge = 0
  while edge le 4
    set edge = "$&edge"
    let start = edge0 + edge*period
    let signal = v(slice_clk) - vhalf
    let above = signal gt 0
    let flips = abs(above[1,points-1] - above[0,points-2])
    let last = vecmax(flips*(time[0,points-2] ge start)*(time[0,points-2] lt start + period/2)*steps)
    if last gt 0
      let slice_rise[$edge] = time[last] - signal[last]*(time[last + 1] - time[last])/(signal[last + 1] - signal[last])
    else
      let failed = 1
    end
    let last = vecmax(flips*(time[0,points-2] ge start + period/2)*(time[0,points-2] lt start + period)*steps)
    if last gt 0
      let slice_fall[$edge] = time[last] - signal[last]*(time[last + 1] - time[last])/(signal[last + 1] - signal[last])
    else
      let failed = failed + (edge le 2)
    end
    let signal = v(clk_reg) - vhalf
    let above = signal gt 0
    let flips = abs(above[1,points-1] - above[0,points-2])
    let last = vecmax(flips*(time[0,points-2] ge start)*(time[0,points-2] lt start + period/2)*steps)
    if last gt 0
      let bank_rise[$edge] = time[last] - signal[last]*(time[last + 1] - time[last])/(signal[last + 1] - signal[last])
    else
      let failed = 1
    end
    let edge = edge + 1
  end

  * precharge before the input leaves the first trial
  let failed = failed + (slice_fall[1] gt edge0 + period + change)

  * previous decisions set by the kicks
  let sample = vecmax((time lt edge0 + period)*index)
  let level_first = v(decision)[sample]
  let sample = vecmax((time lt edge0 + 3*period)*index)
  let level_third = v(decision)[sample]
  let missed = (level_first gt vhalf) + (level_third lt vhalf)

  * latest raw crossing after edges 1 and 3
  let signal = v(decision) - vhalf
  let above = signal gt 0
  let flips = abs(above[1,points-1] - above[0,points-2])
  let late = vector(5)*0
  foreach edge 1 3
    let start = slice_rise[$edge]
    let last = vecmax(flips*(time[0,points-2] ge start)*(time[0,points-2] lt start + period)*steps)
    if last gt 0
      let late[$edge] = time[last] - signal[last]*(time[last + 1] - time[last])/(signal[last + 1] - signal[last]) - start
    end
  end
  let late_after_low = late[1]
  let late_after_high = late[3]

  * raw decision at each bank edge
  let decided = vector(5)*0
  foreach edge 1 2 3 4
    let sample = vecmax((time lt bank_rise[$edge])*index)
    let decided[$edge] = v(decision)[sample] gt vhalf
  end
  let decided_low = decided[2]
  let decided_high = decided[4]

  * banked output after its edge
  if whole
    let signal = v(tb$tap) - vhalf
  else
    let signal = v(banked) - vhalf
  end
  let above = signal gt 0
  let flips = abs(above[1,points-1] - above[0,points-2])
  let delay_latest = 0
  let delay_least = 1
  let edge = 1
  while edge le 4
    set edge = "$&edge"
    let start = bank_rise[$edge]
    let last = vecmax(flips*(time[0,points-2] ge start)*(time[0,points-2] lt start + period - 100p)*steps)
    if last gt 0
      let delay = time[last] - signal[last]*(time[last + 1] - time[last])/(signal[last + 1] - signal[last]) - start
      if delay gt delay_latest
        let delay_latest = delay
      end
      if delay lt delay_least
        let delay_least = delay
      end
    end
    let edge = edge + 1
  end
  let lags = bank_rise[1,4] - slice_rise[1,4]
  let lag_least = vecmin(lags)
  let lag_most = vecmax(lags)
  let slice_delay_found = slice_rise[1] - (edge0 + period)

  * Codes registered at edges 2 to 5, or bits banked at edges 1 to 4, are read at mid-cycle: the kick
  * low, the trial after it, the kick high and the trial after it. A bit within 10 % of neither rail
  * is undecided.
  let outside = 0
  let disagree = 0
  let read = 1
  while read le 4
    set read = "$&read"
    let middle = edge0 + (read + whole)*period + period/2
    let window = (time ge middle - 100p)*(time le middle + 100p)
    let undecided = 1 - vecmax(window)
    if whole
      let value = 0
      let bit = 0
      while bit le 4
        set bit = "$&bit"
        let high = 1 - vecmax(window*(v(b$bit) lt 0.9*supply))
        let low = 1 - vecmax(window*(v(b$bit) gt 0.1*supply))
        let value = value + high*2^bit
        let undecided = undecided + (1 - high)*(1 - low)
        let bit = bit + 1
      end
      let expected = k - 1 + decided[$read]
      let allowed = (value eq k - 1) + (value eq k)
      if read eq 1
        let allowed = value eq k - 1
      end
      if read eq 3
        let allowed = value eq k
      end
    else
      let value = 1 - vecmax(window*(v(banked) lt 0.9*supply))
      let low = 1 - vecmax(window*(v(banked) gt 0.1*supply))
      let undecided = undecided + (1 - value)*(1 - low)
      let expected = decided[$read]
      let allowed = 1
      if read eq 1
        let allowed = value eq 0
      end
      if read eq 3
        let allowed = value eq 1
      end
    end
    let outside = outside + (((undecided gt 0) + (allowed eq 0)) gt 0)
    let disagree = disagree + ((undecided eq 0)*(value ne expected))
    let read = read + 1
  end

  * A run that stopped short or lost a clock edge, or whose kicks set no previous decision, is no
  * case, so it counts as wrong in full.
  if (failed + missed) gt 0
    let outside = 4
  end
  let judged = (failed + missed) eq 0
  set outside = "$&outside"
  set judged = "$&judged"
  set disagree = "$&disagree"
  set decided_low = "$&decided_low"
  set decided_high = "$&decided_high"
  set late_after_low = "$&late_after_low"
  set late_after_high = "$&late_after_high"
  set delay_latest = "$&delay_latest"
  set delay_least = "$&delay_least"
  set lag_least = "$&lag_least"
  set lag_most = "$&lag_most"
  set slice_delay_found = "$&slice_delay_found"
  destroy all
  delete all

  let wrong = wrong + $outside
  let unjudged = unjudged + 2*(1 - $judged)
  let bank_misses = bank_misses + $disagree
  let late_after_low = $late_after_low
  let late_after_high = $late_after_high
  if late_after_low gt 0 and late_after_low lt earliest
    let earliest = late_after_low
  end
  if late_after_high gt 0 and late_after_high lt earliest
    let earliest = late_after_high
  end
  let slice_delay = $slice_delay_found
  if whole
    let whole_trials = whole_trials + 2
    if late_after_low gt latest_whole
      let latest_whole = late_after_low
    end
    if late_after_high gt latest_whole
      let latest_whole = late_after_high
    end
    if $delay_latest gt clk_to_q
      let clk_to_q = $delay_latest
    end
    if $delay_least lt clk_to_q_least
      let clk_to_q_least = $delay_least
    end
    if $lag_least lt lag_low
      let lag_low = $lag_least
    end
    if $lag_most gt lag_high
      let lag_high = $lag_most
    end
    let whole_low_ps = late_after_low*1e12
    let whole_high_ps = late_after_high*1e12
    let search_low_ps = picked_low*1e12
    let search_high_ps = picked_high*1e12
    let overdrive_low = (offset_low - threshold_low)*1e6
    let overdrive_high = (threshold_high - offset_high)*1e6
    echo "whole run tap $tap: after low $&overdrive_low uV toward high, t at $&whole_low_ps ps (search $&search_low_ps); after high $&overdrive_high uV toward low, t at $&whole_high_ps ps (search $&search_high_ps)"
  else
    let search_trials = search_trials + 2
    set case = "$&case"
    let offsets_low[$case] = offset_low
    let offsets_high[$case] = offset_high
    let late_low[$case] = late_after_low
    let late_high[$case] = late_after_high
    if late_after_low gt latest_after_low
      let latest_after_low = late_after_low
    end
    if late_after_high gt latest_after_high
      let latest_after_high = late_after_high
    end
    if $delay_latest gt flop_clk_to_q
      let flop_clk_to_q = $delay_latest
    end
    let search_lag = $lag_most
    if $decided_low
      let high_after_low = offset_low
    else
      let low_after_low = offset_low
    end
    if $decided_high
      let high_after_high = offset_high
    else
      let low_after_high = offset_high
    end
    let case = case + 1
  end
  let run = run + 1
end

* An end of the first bracket that never moved means a threshold outside it, or one within the last
* halving of its edge: the search then never came near the threshold, and the tap counts as a failed run.
let beyond = (low_after_low le -bracket) + (high_after_low ge bracket) + (low_after_high le -bracket) + (high_after_high ge bracket)
if beyond gt 0
  let bracket_mv = bracket*1e3
  echo "late_decision: a threshold of tap $tap lies beyond $&bracket_mv mV of the tap"
  let wrong = wrong + 4
  let unjudged = unjudged + 2
end

* thresholds, and each trial's overdrive toward the new decision
let threshold_low = (low_after_low + high_after_low)/2
let threshold_high = (low_after_high + high_after_high)/2
let threshold_low_mv = threshold_low*1e3
let threshold_high_mv = threshold_high*1e3
echo "threshold_after_low_mv_tap$tap = $&threshold_low_mv"
echo "threshold_after_high_mv_tap$tap = $&threshold_high_mv"
let row = 0
while row lt case
  set row = "$&row"
  let overdrive_low = (offsets_low[$row] - threshold_low)*1e6
  let overdrive_high = (threshold_high - offsets_high[$row])*1e6
  let t_low = late_low[$row]*1e12
  let t_high = late_high[$row]*1e12
  echo "search tap $tap: after low $&overdrive_low uV toward high, t at $&t_low ps; after high $&overdrive_high uV toward low, t at $&t_high ps"
  let row = row + 1
end
if latest_after_low gt latest
  let latest = latest_after_low
end
if latest_after_high gt latest
  let latest = latest_after_high
end

if latest_whole gt latest
  let latest = latest_whole
end
let t_latest_ps = latest*1e12
let t_latest_whole_ps = latest_whole*1e12
let t_earliest_ps = earliest*1e12
let bank_clk_to_q_ps = clk_to_q*1e12
let bank_clk_to_q_min_ps = clk_to_q_least*1e12
let flop_clk_to_q_search_ps = flop_clk_to_q*1e12
let bank_lag_min_ps = lag_low*1e12
let bank_lag_max_ps = lag_high*1e12
let bank_lag_search_ps = search_lag*1e12
let slice_clock_delay_ps = slice_delay*1e12
let clock_pin_ff = $pin*1e15
let flop_clock_pin_ff = $flop*1e15
echo "wrong_codes = $&wrong"
echo "unjudged = $&unjudged"
echo "bank_misses = $&bank_misses"
echo "search_trials = $&search_trials"
echo "whole_trials = $&whole_trials"
echo "t_latest_ps = $&t_latest_ps"
echo "t_latest_whole_ps = $&t_latest_whole_ps"
echo "t_earliest_ps = $&t_earliest_ps"
echo "bank_clk_to_q_ps = $&bank_clk_to_q_ps"
echo "bank_clk_to_q_min_ps = $&bank_clk_to_q_min_ps"
echo "flop_clk_to_q_search_ps = $&flop_clk_to_q_search_ps"
echo "bank_lag_min_ps = $&bank_lag_min_ps"
echo "bank_lag_max_ps = $&bank_lag_max_ps"
echo "bank_lag_search_ps = $&bank_lag_search_ps"
echo "slice_clock_delay_ps = $&slice_clock_delay_ps"
echo "clock_pin_ff = $&clock_pin_ff"
echo "flop_clock_pin_ff = $&flop_clock_pin_ff"
quit
.endc

.end
