* thermometer-to-binary encoder for t1..t31 with output register
.subckt encoder
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk b4 b3 b2 b1 b0 vdd vss

* lower half, l_i = t8 ? t(8+i) : t(i)
xlow1 t1 t9 t8 low1 vdd vss mux2
xlow2 t2 t10 t8 low2 vdd vss mux2
xlow3 t3 t11 t8 low3 vdd vss mux2
xlow4 t4 t12 t8 low4 vdd vss mux2
xlow5 t5 t13 t8 low5 vdd vss mux2
xlow6 t6 t14 t8 low6 vdd vss mux2
xlow7 t7 t15 t8 low7 vdd vss mux2
xenc_low low1 low2 low3 low4 low5 low6 low7 x2 x1 x0 vdd vss enc7to3

* upper half, h_i = t24 ? t(24+i) : t(16+i)
xhigh1 t17 t25 t24 high1 vdd vss mux2
xhigh2 t18 t26 t24 high2 vdd vss mux2
xhigh3 t19 t27 t24 high3 vdd vss mux2
xhigh4 t20 t28 t24 high4 vdd vss mux2
xhigh5 t21 t29 t24 high5 vdd vss mux2
xhigh6 t22 t30 t24 high6 vdd vss mux2
xhigh7 t23 t31 t24 high7 vdd vss mux2
xenc_high high1 high2 high3 high4 high5 high6 high7 y2 y1 y0 vdd vss enc7to3

* halves selected by t16
xsel3 t8 t24 t16 d3 vdd vss mux2
xsel2 x2 y2 t16 d2 vdd vss mux2
xsel1 x1 y1 t16 d1 vdd vss mux2
xsel0 x0 y0 t16 d0 vdd vss mux2

* output register
xreg4 t16 clk b4 vdd vss dff
xreg3 d3 clk b3 vdd vss dff
xreg2 d2 clk b2 vdd vss dff
xreg1 d1 clk b1 vdd vss dff
xreg0 d0 clk b0 vdd vss dff

* wire estimates, 2 fF a net
cw_low1 low1 vss 2f
cw_low2 low2 vss 2f
cw_low3 low3 vss 2f
cw_low4 low4 vss 2f
cw_low5 low5 vss 2f
cw_low6 low6 vss 2f
cw_low7 low7 vss 2f
cw_high1 high1 vss 2f
cw_high2 high2 vss 2f
cw_high3 high3 vss 2f
cw_high4 high4 vss 2f
cw_high5 high5 vss 2f
cw_high6 high6 vss 2f
cw_high7 high7 vss 2f
cw_x2 x2 vss 2f
cw_x1 x1 vss 2f
cw_x0 x0 vss 2f
cw_y2 y2 vss 2f
cw_y1 y1 vss 2f
cw_y0 y0 vss 2f
cw_d3 d3 vss 2f
cw_d2 d2 vss 2f
cw_d1 d1 vss 2f
cw_d0 d0 vss 2f
.ends encoder
