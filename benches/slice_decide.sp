slice_decide: one slice at mid-code deciding 10 mV above and below its mid-scale tap
.include cells/bias.spice

vsup vdd 0 {vdd}
vground vss 0 0
xbias vbias vdd vss bias

* tap and input through their source resistances, input 10 mV above the tap, then 10 mV below
vtapsrc tapsrc 0 0.85
rtap tapsrc tap 200
vinsrc insrc 0 pwl(0 0.86 3.9n 0.86 4n 0.84)
rin insrc vin 200

* clock through 50 ohm, decisions at 1, 3, 5 and 7 ns
vclock clocksrc 0 pulse 0 {vdd} 1n 50p 50p 0.95n 2n
rclock clocksrc clk 50

* trims at mid-code 1000, calibration off, driven through 1 kohm like a logic output
vcal calsrc 0 0
rcal calsrc cal 1k
vtrim0 trim0src 0 0
rtrim0 trim0src trim0 1k
vtrim1 trim1src 0 0
rtrim1 trim1src trim1 1k
vtrim2 trim2src 0 0
rtrim2 trim2src trim2 1k
vtrim3 trim3src 0 {vdd}
rtrim3 trim3src trim3 1k

xslice vin tap clk vbias cal trim0 trim1 trim2 trim3 t vdd vss slice
* encoder input and wire
ct t vss 10f

.control
set num_threads=1
save v(t) v(vdd)
tran 10p 9n

* t read 0.1 ns before the next rising edge, while the SR latch holds each decision;
* high after the first two decisions, low after the last two
meas tran t_first find v(t) at=2.9n
meas tran t_second find v(t) at=4.9n
meas tran t_third find v(t) at=6.9n
meas tran t_fourth find v(t) at=8.9n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let decision_errors = (t_first lt half) + (t_second lt half) + (t_third gt half) + (t_fourth gt half)
print decision_errors
.endc

.end
