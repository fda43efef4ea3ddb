tap feedthrough of a 240 MHz full-scale input, all 31 slices on the ladder and clocked at 500 MHz
.include cells/slice.spice

.param period=2n mid={(vrefl+vrefh)/2}

* supplies and ladder ends through 1 ohm each
vsup supply 0 {vdd}
vground vss 0 0
vhigh highsrc 0 {vrefh}
rhigh highsrc ref_high 1
vlow lowsrc 0 {vrefl}
rlow lowsrc ref_low 1

* ladder, bias and all 31 slices on the bus, trims at 1000, cal low
xladder ref_high ref_low tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss ladder
xbias vbias supply vss bias
xslice1 vin tap1 clk vbias vss vss vss vss supply t1 supply vss slice
xslice2 vin tap2 clk vbias vss vss vss vss supply t2 supply vss slice
xslice3 vin tap3 clk vbias vss vss vss vss supply t3 supply vss slice
xslice4 vin tap4 clk vbias vss vss vss vss supply t4 supply vss slice
xslice5 vin tap5 clk vbias vss vss vss vss supply t5 supply vss slice
xslice6 vin tap6 clk vbias vss vss vss vss supply t6 supply vss slice
xslice7 vin tap7 clk vbias vss vss vss vss supply t7 supply vss slice
xslice8 vin tap8 clk vbias vss vss vss vss supply t8 supply vss slice
xslice9 vin tap9 clk vbias vss vss vss vss supply t9 supply vss slice
xslice10 vin tap10 clk vbias vss vss vss vss supply t10 supply vss slice
xslice11 vin tap11 clk vbias vss vss vss vss supply t11 supply vss slice
xslice12 vin tap12 clk vbias vss vss vss vss supply t12 supply vss slice
xslice13 vin tap13 clk vbias vss vss vss vss supply t13 supply vss slice
xslice14 vin tap14 clk vbias vss vss vss vss supply t14 supply vss slice
xslice15 vin tap15 clk vbias vss vss vss vss supply t15 supply vss slice
xslice16 vin tap16 clk vbias vss vss vss vss supply t16 supply vss slice
xslice17 vin tap17 clk vbias vss vss vss vss supply t17 supply vss slice
xslice18 vin tap18 clk vbias vss vss vss vss supply t18 supply vss slice
xslice19 vin tap19 clk vbias vss vss vss vss supply t19 supply vss slice
xslice20 vin tap20 clk vbias vss vss vss vss supply t20 supply vss slice
xslice21 vin tap21 clk vbias vss vss vss vss supply t21 supply vss slice
xslice22 vin tap22 clk vbias vss vss vss vss supply t22 supply vss slice
xslice23 vin tap23 clk vbias vss vss vss vss supply t23 supply vss slice
xslice24 vin tap24 clk vbias vss vss vss vss supply t24 supply vss slice
xslice25 vin tap25 clk vbias vss vss vss vss supply t25 supply vss slice
xslice26 vin tap26 clk vbias vss vss vss vss supply t26 supply vss slice
xslice27 vin tap27 clk vbias vss vss vss vss supply t27 supply vss slice
xslice28 vin tap28 clk vbias vss vss vss vss supply t28 supply vss slice
xslice29 vin tap29 clk vbias vss vss vss vss supply t29 supply vss slice
xslice30 vin tap30 clk vbias vss vss vss vss supply t30 supply vss slice
xslice31 vin tap31 clk vbias vss vss vss vss supply t31 supply vss slice

* clock through 50 ohm with 50 ps edges, rising edges at 1, 3, 5 ns and on
vclock clksrc 0 pulse 0 {vdd} {period/2} 50p 50p {period/2-50p} {period}
rclock clksrc clk 50

* wire loads of the top: bus, clock spine, vbias and 20 um a tap; latch outputs as in the converter
cbus vin vss 106f
cspine clk vss 106f
cvbias vbias vss 100f
ctap1 tap1 vss 4f
ctap2 tap2 vss 4f
ctap3 tap3 vss 4f
ctap4 tap4 vss 4f
ctap5 tap5 vss 4f
ctap6 tap6 vss 4f
ctap7 tap7 vss 4f
ctap8 tap8 vss 4f
ctap9 tap9 vss 4f
ctap10 tap10 vss 4f
ctap11 tap11 vss 4f
ctap12 tap12 vss 4f
ctap13 tap13 vss 4f
ctap14 tap14 vss 4f
ctap15 tap15 vss 4f
ctap16 tap16 vss 4f
ctap17 tap17 vss 4f
ctap18 tap18 vss 4f
ctap19 tap19 vss 4f
ctap20 tap20 vss 4f
ctap21 tap21 vss 4f
ctap22 tap22 vss 4f
ctap23 tap23 vss 4f
ctap24 tap24 vss 4f
ctap25 tap25 vss 4f
ctap26 tap26 vss 4f
ctap27 tap27 vss 4f
ctap28 tap28 vss 4f
ctap29 tap29 vss 4f
ctap30 tap30 vss 4f
ctap31 tap31 vss 4f
ct1 t1 vss 5f
ct2 t2 vss 5f
ct3 t3 vss 5f
ct4 t4 vss 5f
ct5 t5 vss 5f
ct6 t6 vss 5f
ct7 t7 vss 5f
ct8 t8 vss 5f
ct9 t9 vss 5f
ct10 t10 vss 5f
ct11 t11 vss 5f
ct12 t12 vss 5f
ct13 t13 vss 5f
ct14 t14 vss 5f
ct15 t15 vss 5f
ct16 t16 vss 5f
ct17 t17 vss 5f
ct18 t18 vss 5f
ct19 t19 vss 5f
ct20 t20 vss 5f
ct21 t21 vss 5f
ct22 t22 vss 5f
ct23 t23 vss 5f
ct24 t24 vss 5f
ct25 t25 vss 5f
ct26 t26 vss 5f
ct27 t27 vss 5f
ct28 t28 vss 5f
ct29 t29 vss 5f
ct30 t30 vss 5f
ct31 t31 vss 5f

* Input through 200 ohm, held at mid scale for the first 10 ns, where the reference edges are taken,
* then a 240 MHz full-scale sine. One transient serves both, since a second tran in one session
* stopped on a timestep error at the first picoseconds.
vsrc src 0 dc {mid} sin({mid} 0.2 240e6 10n)
rsrc src vin 200

* KLU, reltol 1e-3 and a 20 ps step limit gave 1.799 mV at tap 16 (this deck at tt, schematic,
* 5 ohm ladder) against 1.801 mV with reltol 1e-4 and a 5 ps limit, in 4 minutes of CPU instead of 14
* A 40 ps limit gave 2.307 mV at the worst tap against 2.304 mV at 20 ps (the model bench's deck at tt,
* extracted slice, development runs), in 394 s of one core against 450 s.
.options klu reltol=1e-3

.control
set num_threads=1

* 240 MHz against the 500 MHz clock moves the sampled phase by 12/25 of a cycle an edge, so 25
* edges (50 ns, twelve periods of the input) sample 25 evenly spaced phases.
let fin = 240e6
let edges = 25
let first = 8
save v(src) v(vin) v(clk) v(supply) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
tran 5p 64n 0 40p
let half = v(supply)[0] / 2

* reference: taps at the edges at 5, 7 and 9 ns, input at mid scale
let reference = vector(31) * 0
let edge = 3
while edge le 5
  let tedge = -1
  meas tran tedge when v(clk)=$&half rise=$&edge
  if tedge lt 0
    echo "feedthrough: no clock edge $&edge"
    quit 1
  end
  let k = 1
  while k le 31
    let level = -1
    meas tran level find v(tap{$&k}) at=$&tedge
    let reference[k - 1] = reference[k - 1] + level / 3
    let k = k + 1
  end
  let edge = edge + 1
end

* full-scale sine, edges at 15 to 63 ns
let squares = vector(31) * 0
let edge = first
while edge lt first + edges
  let tedge = -1
  meas tran tedge when v(clk)=$&half rise=$&edge
  if tedge lt 0
    echo "feedthrough: no clock edge $&edge"
    quit 1
  end
  let k = 1
  while k le 31
    let level = -1
    meas tran level find v(tap{$&k}) at=$&tedge
    let squares[k - 1] = squares[k - 1] + (level - reference[k - 1])^2
    let k = k + 1
  end
  let edge = edge + 1
end
let rms = sqrt(squares / edges) * 1e3
let k = 1
while k le 31
  let tap_rms = rms[k - 1]
  echo feedthrough_tap{$&k}_mv = $&tap_rms
  let k = k + 1
end
let feedthrough_mv = vecmax(rms)
print feedthrough_mv

* bus loss from the fundamentals of source and bus over twelve periods
let omega = 2 * pi * fin
let sourcecos = v(src) * cos(omega * time)
let sourcesin = v(src) * sin(omega * time)
let buscos = v(vin) * cos(omega * time)
let bussin = v(vin) * sin(omega * time)
meas tran sc integ sourcecos from=14n to=64n
meas tran ss integ sourcesin from=14n to=64n
meas tran bc integ buscos from=14n to=64n
meas tran bs integ bussin from=14n to=64n
let bus_loss_db = -10 * log10((bc^2 + bs^2) / (sc^2 + ss^2))
print bus_loss_db
.endc

.end
