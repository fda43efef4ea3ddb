* cal_match: the converter's ladder, bias and 31 clocked slices on one bus fed through 200 ohm
* Every slice takes cal and the trim code from the sources below, as the controller sets a trial bit on
* all slices at once. The run deck gives vbase, level, previous, calon and bit0 to bit3.

* supplies and ladder ends through 1 ohm each
vsup supply 0 {vdd}
vground vss 0 0
vhigh highsrc 0 {vrefh}
rhigh highsrc ref_high 1
vlow lowsrc 0 {vrefl}
rlow lowsrc ref_low 1

xladder ref_high ref_low tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss ladder
xbias vbias supply vss bias

* first decision at the previous level, the next ones at level
vinsrc insrc 0 dc {vbase+level} pwl 0 {vbase+previous} 1.5n {vbase+previous} 1.6n {vbase+level}
rin insrc vin 200

* clock through 50 ohm with 50 ps edges, rising edges at 1, 3, 5 ns and on
vclock clocksrc 0 pulse 0 {vdd} 1n 50p 50p 0.95n 2n
rclock clocksrc clk 50

vcal cal 0 {calon*vdd}
vtrim0 trim0 0 {bit0*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim2 trim2 0 {bit2*vdd}
vtrim3 trim3 0 {bit3*vdd}

xslice1 vin tap1 clk vbias cal trim0 trim1 trim2 trim3 t1 supply vss slice
xslice2 vin tap2 clk vbias cal trim0 trim1 trim2 trim3 t2 supply vss slice
xslice3 vin tap3 clk vbias cal trim0 trim1 trim2 trim3 t3 supply vss slice
xslice4 vin tap4 clk vbias cal trim0 trim1 trim2 trim3 t4 supply vss slice
xslice5 vin tap5 clk vbias cal trim0 trim1 trim2 trim3 t5 supply vss slice
xslice6 vin tap6 clk vbias cal trim0 trim1 trim2 trim3 t6 supply vss slice
xslice7 vin tap7 clk vbias cal trim0 trim1 trim2 trim3 t7 supply vss slice
xslice8 vin tap8 clk vbias cal trim0 trim1 trim2 trim3 t8 supply vss slice
xslice9 vin tap9 clk vbias cal trim0 trim1 trim2 trim3 t9 supply vss slice
xslice10 vin tap10 clk vbias cal trim0 trim1 trim2 trim3 t10 supply vss slice
xslice11 vin tap11 clk vbias cal trim0 trim1 trim2 trim3 t11 supply vss slice
xslice12 vin tap12 clk vbias cal trim0 trim1 trim2 trim3 t12 supply vss slice
xslice13 vin tap13 clk vbias cal trim0 trim1 trim2 trim3 t13 supply vss slice
xslice14 vin tap14 clk vbias cal trim0 trim1 trim2 trim3 t14 supply vss slice
xslice15 vin tap15 clk vbias cal trim0 trim1 trim2 trim3 t15 supply vss slice
xslice16 vin tap16 clk vbias cal trim0 trim1 trim2 trim3 t16 supply vss slice
xslice17 vin tap17 clk vbias cal trim0 trim1 trim2 trim3 t17 supply vss slice
xslice18 vin tap18 clk vbias cal trim0 trim1 trim2 trim3 t18 supply vss slice
xslice19 vin tap19 clk vbias cal trim0 trim1 trim2 trim3 t19 supply vss slice
xslice20 vin tap20 clk vbias cal trim0 trim1 trim2 trim3 t20 supply vss slice
xslice21 vin tap21 clk vbias cal trim0 trim1 trim2 trim3 t21 supply vss slice
xslice22 vin tap22 clk vbias cal trim0 trim1 trim2 trim3 t22 supply vss slice
xslice23 vin tap23 clk vbias cal trim0 trim1 trim2 trim3 t23 supply vss slice
xslice24 vin tap24 clk vbias cal trim0 trim1 trim2 trim3 t24 supply vss slice
xslice25 vin tap25 clk vbias cal trim0 trim1 trim2 trim3 t25 supply vss slice
xslice26 vin tap26 clk vbias cal trim0 trim1 trim2 trim3 t26 supply vss slice
xslice27 vin tap27 clk vbias cal trim0 trim1 trim2 trim3 t27 supply vss slice
xslice28 vin tap28 clk vbias cal trim0 trim1 trim2 trim3 t28 supply vss slice
xslice29 vin tap29 clk vbias cal trim0 trim1 trim2 trim3 t29 supply vss slice
xslice30 vin tap30 clk vbias cal trim0 trim1 trim2 trim3 t30 supply vss slice
xslice31 vin tap31 clk vbias cal trim0 trim1 trim2 trim3 t31 supply vss slice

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
