* converter fixture: supplies, ladder ends, clock, the top with trims at 1000 and cal low, loads
* Nodes on the top's instance line must not share a name with a header .param (vdd, vrefl, vrefh):
* past its 100th node ngspice 45 would put the value in place of the node.

* supplies, ladder ends through 1 ohm each
vsup supply 0 {vdd}
vground vss 0 0
vhigh highsrc 0 {vrefh}
rhigh highsrc ref_high 1
vlow lowsrc 0 {vrefl}
rlow lowsrc ref_low 1

* clock through 50 ohm with 50 ps edges, first rising edge at half a period
vclock clksrc 0 pulse 0 {vdd} {period/2} 50p 50p {period/2-50p} {period}
rclock clksrc clk 50

* every slice at 1000, cal low
xadc vin ref_high ref_low clk vss
+ vss vss vss supply vss vss vss supply vss vss vss supply vss vss vss supply
+ vss vss vss supply vss vss vss supply vss vss vss supply vss vss vss supply
+ vss vss vss supply vss vss vss supply vss vss vss supply vss vss vss supply
+ vss vss vss supply vss vss vss supply vss vss vss supply vss vss vss supply
+ vss vss vss supply vss vss vss supply vss vss vss supply vss vss vss supply
+ vss vss vss supply vss vss vss supply vss vss vss supply vss vss vss supply
+ vss vss vss supply vss vss vss supply vss vss vss supply vss vss vss supply
+ vss vss vss supply vss vss vss supply vss vss vss supply
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ b4 b3 b2 b1 b0 supply vss appdrop

* register outputs and thermometer taps loaded as on the chip
cb0 b0 vss 10f
cb1 b1 vss 10f
cb2 b2 vss 10f
cb3 b3 vss 10f
cb4 b4 vss 10f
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

* power from the supply and both ladder sources, in mW, as a probe voltage
bpower power 0 v=-1000*(v(supply)*i(vsup) + v(highsrc)*i(vhigh) + v(lowsrc)*i(vlow))
