* Behavioural stand-ins for the cells of benches/late_decision.sp, with known delays and loads
.param standin_threshold=1.234m standin_decision_delay=800p standin_slice_clock=150p standin_reg_clock=400p
.param standin_clk_to_q=300p standin_code_shift=0 standin_stuck=0 standin_pin=20f

.subckt bias vbias vdd vss
rload vbias vss 10k
.ends bias

* each output a delayed copy of clk through a matched line and a 10 ps low-pass
.subckt clock_buffer clk clk_slices clk_reg vdd vss
ecopy copy vss clk vss 1
rslices_source copy slices_near 50
tslices slices_near vss slices_far vss z0=50 td={standin_slice_clock}
rslices_load slices_far vss 50
eslices slices_edge_in vss slices_far vss 2
rslices_edge slices_edge_in slices_edge 1k
cslices_edge slices_edge vss 10f
eslices_out clk_slices vss slices_edge vss 1
rreg_source copy reg_near 50
treg reg_near vss reg_far vss z0=50 td={standin_reg_clock}
rreg_load reg_far vss 50
ereg reg_edge_in vss reg_far vss 2
rreg_edge reg_edge_in reg_edge 1k
creg_edge reg_edge vss 10f
ereg_out clk_reg vss reg_edge vss 1
.ends clock_buffer

* master-slave sampling at the rising edge of clk, output after a matched line of delay td and a
* 10 ps edge, which crosses half way 7 ps after the line
.subckt standin_flop d clk q vdd vss td=300p
smaster d master vdd clk standin_switch
cmaster master vss 10f
ebuffer copy vss master vss 1
sslave copy slave clk vss standin_switch
cslave slave vss 10f
eline line_in vss slave vss 1
rsource line_in near 50
tline near vss far vss z0=50 td={td}
rload far vss 50
eedge edge_in vss far vss 2
redge edge_in edge 1k
cedge edge vss 10f
eout q vss edge vss 1
.ends standin_flop
.model standin_switch sw(vt=0.6 vh=0 ron=1 roff=1e12)

* a comparator sampled on the rising edge, its output standin_decision_delay later; standin_pin
* on its clock
.subckt slice vin tap clk vbias cal trim0 trim1 trim2 trim3 t vdd vss
cclk clk vss {standin_pin}
bsign sign vss v = v(vdd)*u(v(vin) - v(tap) - {standin_threshold})
xdecide sign clk t vdd vss standin_flop td={standin_decision_delay}
.ends slice

* 3 fF on the clock
.subckt dff d clk q vdd vss
cclk clk vss 3f
xflop d clk q vdd vss standin_flop td={standin_clk_to_q}
.ends dff

* the count of high inputs, shifted by standin_code_shift, registered; standin_stuck holds b0 at vdd/2
.subckt encoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 clk b4 b3 b2 b1 b0 vdd vss
bcount count vss v = u(v(t1) - v(vdd)/2) + u(v(t2) - v(vdd)/2) + u(v(t3) - v(vdd)/2) + u(v(t4) - v(vdd)/2) + u(v(t5) - v(vdd)/2) + u(v(t6) - v(vdd)/2) + u(v(t7) - v(vdd)/2) + u(v(t8) - v(vdd)/2) + u(v(t9) - v(vdd)/2) + u(v(t10) - v(vdd)/2) + u(v(t11) - v(vdd)/2) + u(v(t12) - v(vdd)/2) + u(v(t13) - v(vdd)/2) + u(v(t14) - v(vdd)/2) + u(v(t15) - v(vdd)/2) + u(v(t16) - v(vdd)/2) + u(v(t17) - v(vdd)/2) + u(v(t18) - v(vdd)/2) + u(v(t19) - v(vdd)/2) + u(v(t20) - v(vdd)/2) + u(v(t21) - v(vdd)/2) + u(v(t22) - v(vdd)/2) + u(v(t23) - v(vdd)/2) + u(v(t24) - v(vdd)/2) + u(v(t25) - v(vdd)/2) + u(v(t26) - v(vdd)/2) + u(v(t27) - v(vdd)/2) + u(v(t28) - v(vdd)/2) + u(v(t29) - v(vdd)/2) + u(v(t30) - v(vdd)/2) + u(v(t31) - v(vdd)/2) + {standin_code_shift}
bbit4 d4 vss v = v(vdd)*(floor(v(count)/16) - 2*floor(v(count)/32))
bbit3 d3 vss v = v(vdd)*(floor(v(count)/8) - 2*floor(v(count)/16))
bbit2 d2 vss v = v(vdd)*(floor(v(count)/4) - 2*floor(v(count)/8))
bbit1 d1 vss v = v(vdd)*(floor(v(count)/2) - 2*floor(v(count)/4))
bbit0 d0 vss v = v(vdd)*(floor(v(count)) - 2*floor(v(count)/2))
xreg4 d4 clk b4 vdd vss dff
xreg3 d3 clk b3 vdd vss dff
xreg2 d2 clk b2 vdd vss dff
xreg1 d1 clk b1 vdd vss dff
xreg0 d0 clk q0 vdd vss dff
bout0 b0 vss v = {standin_stuck} > 0 ? v(vdd)/2 : v(q0)
.ends encoder
