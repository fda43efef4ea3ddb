* StrongARM regeneration time constant and clock-to-t delay of one slice at the mid tap
.include cells/slice.spice

.param vtap=0.85 trial=0 kick=-0.03
vsup vdd 0 {vdd}
vground vss 0 0
xbias vbias vdd vss bias
cvbias vbias vss 100f

* tap through the ladder's mid source resistance, input through the bus source
vtapsrc tapsrc 0 {vtap}
rtap tapsrc tap 50
vinsrc insrc 0 pwl(0 {vtap+trial+kick} 1.9n {vtap+trial+kick} 2n {vtap+trial})
rin insrc vin 200

* clock through 50 ohm; the decision at 1 ns sets the previous state, the one at 3 ns is timed
vclock clocksrc 0 pulse 0 {vdd} 1n 50p 50p 0.95n 2n
rclock clocksrc clk 50

* trim 1000, cal low
xslice vin tap clk vbias vss vss vss vss vdd t vdd vss slice
* encoder input and wire
ct t vss 10f

.control
save v(t) v(vdd) v(clk) v(xslice.soutp) v(xslice.soutn)

* threshold after a low decision, 16 halvings of +-40 mV
set low = -0.04
set high = 0.04
set count = 0
while $count < 16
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
set threshold = "$&threshold"

* t rising after a low decision at 4, 1 and 0.25 mV above the threshold
set index = 0
foreach overdrive 0.004 0.001 0.00025
  let trial = $threshold + $overdrive
  set trial = "$&trial"
  alterparam trial = $trial
  reset
  tran 2p 4.9n
  let half = v(vdd)[0] / 2
  set half = "$&half"
  meas tran delay trig v(clk) val=$half rise=2 targ v(t) val=$half rise=last
  let regen = abs(v(xslice.soutp) - v(xslice.soutn))
  meas tran regen_small when regen=0.01 td=3n rise=1
  meas tran regen_large when regen=0.1 td=3n rise=1
  let regen_tau = (regen_large - regen_small) / ln(10)
  set delay$index = "$&delay"
  set regen$index = "$&regen_tau"
  destroy all
  let index = $index + 1
  set index = "$&index"
end

* t falling after a high decision, 1 mV below the threshold
alterparam kick = 0.03
let trial = $threshold - 0.001
set trial = "$&trial"
alterparam trial = $trial
reset
tran 2p 4.9n
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran delay_fall trig v(clk) val=$half rise=2 targ v(t) val=$half fall=last

let threshold_mv = $threshold * 1e3
let clk_to_t_rise_ps = $delay1 * 1e12
let clk_to_t_fall_ps = delay_fall * 1e12
let clk_to_t_ps = (clk_to_t_rise_ps + clk_to_t_fall_ps + abs(clk_to_t_rise_ps - clk_to_t_fall_ps)) / 2
let clk_to_t_4mv_ps = $delay0 * 1e12
let clk_to_t_025mv_ps = $delay2 * 1e12
let latch_tau_ps = ($delay2 - $delay0) / ln(16) * 1e12
let latch_tau_wave_ps = $regen1 * 1e12
print threshold_mv clk_to_t_4mv_ps clk_to_t_rise_ps clk_to_t_025mv_ps clk_to_t_fall_ps clk_to_t_ps latch_tau_ps latch_tau_wave_ps
.endc
.end
