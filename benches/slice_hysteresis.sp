* Slice hysteresis: threshold after a high decision against the threshold after a low one, both end taps
.include cells/slice.spice

.param vtap=0.6625 trial=0 kick=-0.03
vsup vdd 0 {vdd}
vground vss 0 0
xbias vbias vdd vss bias
cvbias vbias vss 100f

* tap through the ladder's mid source resistance, input through the bus source
vtapsrc tapsrc 0 {vtap}
rtap tapsrc tap 50
vinsrc insrc 0 pwl(0 {vtap+trial+kick} 1.9n {vtap+trial+kick} 2n {vtap+trial})
rin insrc vin 200

* clock through 50 ohm; the decision at 1 ns sets the previous state, the one at 3 ns is read
vclock clocksrc 0 pulse 0 {vdd} 1n 50p 50p 0.95n 2n
rclock clocksrc clk 50

* trim 1000, cal low
xslice vin tap clk vbias vss vss vss vss vdd t vdd vss slice
* encoder input and wire
ct t vss 10f

.control
save v(t) v(vdd)
set bisections = 11
set index = 0
foreach tap 0.6625 1.0375
  alterparam vtap = $tap
  foreach kick -0.03 0.03
    alterparam kick = $kick
    set low = -0.04
    set high = 0.04
    set count = 0
    while $count < $bisections
      let middle = ($low + $high) / 2
      set trial = "$&middle"
      alterparam trial = $trial
      reset
      tran 10p 4.9n
      let level = v(t)[length(v(t)) - 1] - v(vdd)[length(v(vdd)) - 1] / 2
      if level > 0
        set high = $trial
      else
        set low = $trial
      end
      destroy all
      let count = $count + 1
      set count = "$&count"
    end
    let threshold = ($low + $high) / 2
    set threshold$index = "$&threshold"
    let index = $index + 1
    set index = "$&index"
  end
end

* thresholds after a low and after a high decision, bottom tap then top tap
let bottom_low = $threshold0
let bottom_high = $threshold1
let top_low = $threshold2
let top_high = $threshold3
let hysteresis_bottom_mv = (bottom_high - bottom_low) * 1e3
let hysteresis_top_mv = (top_high - top_low) * 1e3
let hysteresis_mv = (abs(hysteresis_bottom_mv) + abs(hysteresis_top_mv) + abs(abs(hysteresis_bottom_mv) - abs(hysteresis_top_mv))) / 2
let offset_bottom_mv = (bottom_high + bottom_low) / 2 * 1e3
let offset_top_mv = (top_high + top_low) / 2 * 1e3
print hysteresis_bottom_mv hysteresis_top_mv hysteresis_mv offset_bottom_mv offset_top_mv
.endc
.end
