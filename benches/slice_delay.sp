slice delay from the input bus to each preamp output, 250 MHz full-scale sine through 200 ohm
.include cells/slice.spice

.param mid={(vrefl+vrefh)/2}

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

* The clock is held low through 50 ohm so that the slices track. A running clock would put the
* StrongARM kickback on the preamp outputs and blur their zero crossings.
vclock clksrc 0 0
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

* input through 200 ohm; the control section sets the sine
vsrc src 0 dc {mid} ac 1 sin({mid} 0 1g)
rsrc src vin 200

* Operating points go straight to gmin stepping (noopiter): the bus sweep took 1,546 iterations
* against 1,807 without it, with the same bandwidths (model bench's deck at tt, extracted slice,
* development runs).
.options noopiter

.control
set num_threads=1
op
setplot const
let low = op1.v(lowsrc)
let high = op1.v(highsrc)
let mid = (low + high) / 2
let lsb = (high - low) / 32
let fin = 250e6

* bus bandwidth at taps 1, 8, 16, 24 and 31, the lowest is reported
let bus_bandwidth_mhz = 1e6
let bus_load_pf = 0
foreach tap 1 8 16 24 31
  let level = low + $tap * lsb
  alter vsrc dc=$&level
  ac dec 40 10meg 3g
  let gain = mag(v(vin)) / mag(v(vin)[0])
  let f3db = -1
  meas ac f3db when gain=0.70711 fall=1
  if f3db le 0
    echo "slice_delay: no -3 dB point at tap $tap"
    quit 1
  end
  * bus load from the source current at 20 MHz, Y = (1/v - 1)/200
  let load = imag((1 / v(vin) - 1) / 200) / (2 * pi * frequency)
  let load_at = 0
  meas ac load_at find load at=20meg
  echo "bus at tap $tap: $&f3db Hz, $&load_at F"
  if f3db lt bus_bandwidth_mhz * 1e6
    let bus_bandwidth_mhz = f3db / 1e6
  end
  if load_at gt bus_load_pf * 1e-12
    let bus_load_pf = load_at * 1e12
  end
end
print bus_bandwidth_mhz bus_load_pf

* The bus is driven two LSB beyond both ends of the range at fin, whatever its loss, so that the
* end taps are crossed at a usable slope.
alter vsrc dc=$&mid
ac lin 1 $&fin $&fin
let amplitude = (high - low + 4 * lsb) / 2 / mag(v(vin))
alter @vsrc[sin] = [ $&mid $&amplitude $&fin ]

* two periods after 2 ns of settling. A 20 ps step limit gave 185.10 and 9.451 ps of mean delay and
* spread against 184.97 and 9.450 ps at 5 ps (model bench's deck at tt, extracted slice, development
* runs), in 258 s of one core against 410 s.
save v(vin) v(tap1) v(xslice1.outp) v(xslice1.outn) v(tap2) v(xslice2.outp) v(xslice2.outn) v(tap3) v(xslice3.outp) v(xslice3.outn) v(tap4) v(xslice4.outp) v(xslice4.outn) v(tap5) v(xslice5.outp) v(xslice5.outn) v(tap6) v(xslice6.outp) v(xslice6.outn) v(tap7) v(xslice7.outp) v(xslice7.outn) v(tap8) v(xslice8.outp) v(xslice8.outn) v(tap9) v(xslice9.outp) v(xslice9.outn) v(tap10) v(xslice10.outp) v(xslice10.outn) v(tap11) v(xslice11.outp) v(xslice11.outn) v(tap12) v(xslice12.outp) v(xslice12.outn) v(tap13) v(xslice13.outp) v(xslice13.outn) v(tap14) v(xslice14.outp) v(xslice14.outn) v(tap15) v(xslice15.outp) v(xslice15.outn) v(tap16) v(xslice16.outp) v(xslice16.outn) v(tap17) v(xslice17.outp) v(xslice17.outn) v(tap18) v(xslice18.outp) v(xslice18.outn) v(tap19) v(xslice19.outp) v(xslice19.outn) v(tap20) v(xslice20.outp) v(xslice20.outn) v(tap21) v(xslice21.outp) v(xslice21.outn) v(tap22) v(xslice22.outp) v(xslice22.outn) v(tap23) v(xslice23.outp) v(xslice23.outn) v(tap24) v(xslice24.outp) v(xslice24.outn) v(tap25) v(xslice25.outp) v(xslice25.outn) v(tap26) v(xslice26.outp) v(xslice26.outn) v(tap27) v(xslice27.outp) v(xslice27.outn) v(tap28) v(xslice28.outp) v(xslice28.outn) v(tap29) v(xslice29.outp) v(xslice29.outn) v(tap30) v(xslice30.outp) v(xslice30.outn) v(tap31) v(xslice31.outp) v(xslice31.outn)
tran 2p 10.2n 0 20p

* Each delay is the mean over two rising and two falling crossings, so a static offset of the
* preamp, which moves rising and falling crossings in opposite directions, cancels.
let delays = vector(31)
let k = 1
while k le 31
  let busdiff = v(vin) - v(tap{$&k})
  let outdiff = v(xslice{$&k}.outp) - v(xslice{$&k}.outn)
  let total = 0
  let count = 1
  while count le 2
    let busr = -1
    let outr = -1
    let busf = -1
    let outf = -1
    meas tran busr when busdiff=0 rise=$&count from=2n
    meas tran outr when outdiff=0 rise=1 from=$&busr
    meas tran busf when busdiff=0 fall=$&count from=2n
    meas tran outf when outdiff=0 fall=1 from=$&busf
    if busr lt 0 or outr lt 0 or busf lt 0 or outf lt 0
      echo "slice_delay: tap $&k has no crossing $&count"
      quit 1
    end
    let total = total + (outr - busr) + (outf - busf)
    let count = count + 1
  end
  let delays[k - 1] = total / 4 * 1e12
  let delay = delays[k - 1]
  echo delay_tap{$&k}_ps = $&delay
  let k = k + 1
end

let delay_mean_ps = mean(delays)
let delay_spread_ps = sqrt(mean((delays - delay_mean_ps)^2))
let delay_range_ps = vecmax(delays) - vecmin(delays)
print delay_mean_ps delay_spread_ps delay_range_ps
.endc

.end
