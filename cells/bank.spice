* thermometer bank: one flip-flop on each slice output, clocked with the output register
.subckt bank
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ vdd vss

* Only these flip-flops take a raw decision, which can come 1.8 ns after its edge at ss_cold.
* The encoder then has a whole cycle from the banked code.
xbank1 t1 clk tb1 vdd vss dff
xbank2 t2 clk tb2 vdd vss dff
xbank3 t3 clk tb3 vdd vss dff
xbank4 t4 clk tb4 vdd vss dff
xbank5 t5 clk tb5 vdd vss dff
xbank6 t6 clk tb6 vdd vss dff
xbank7 t7 clk tb7 vdd vss dff
xbank8 t8 clk tb8 vdd vss dff
xbank9 t9 clk tb9 vdd vss dff
xbank10 t10 clk tb10 vdd vss dff
xbank11 t11 clk tb11 vdd vss dff
xbank12 t12 clk tb12 vdd vss dff
xbank13 t13 clk tb13 vdd vss dff
xbank14 t14 clk tb14 vdd vss dff
xbank15 t15 clk tb15 vdd vss dff
xbank16 t16 clk tb16 vdd vss dff
xbank17 t17 clk tb17 vdd vss dff
xbank18 t18 clk tb18 vdd vss dff
xbank19 t19 clk tb19 vdd vss dff
xbank20 t20 clk tb20 vdd vss dff
xbank21 t21 clk tb21 vdd vss dff
xbank22 t22 clk tb22 vdd vss dff
xbank23 t23 clk tb23 vdd vss dff
xbank24 t24 clk tb24 vdd vss dff
xbank25 t25 clk tb25 vdd vss dff
xbank26 t26 clk tb26 vdd vss dff
xbank27 t27 clk tb27 vdd vss dff
xbank28 t28 clk tb28 vdd vss dff
xbank29 t29 clk tb29 vdd vss dff
xbank30 t30 clk tb30 vdd vss dff
xbank31 t31 clk tb31 vdd vss dff

* wire estimates: 4 fF a banked output to the encoder and the controller, 10 fF on t8, t16 and t24
* for their longer select lines
cw_tb1 tb1 vss 4f
cw_tb2 tb2 vss 4f
cw_tb3 tb3 vss 4f
cw_tb4 tb4 vss 4f
cw_tb5 tb5 vss 4f
cw_tb6 tb6 vss 4f
cw_tb7 tb7 vss 4f
cw_tb8 tb8 vss 10f
cw_tb9 tb9 vss 4f
cw_tb10 tb10 vss 4f
cw_tb11 tb11 vss 4f
cw_tb12 tb12 vss 4f
cw_tb13 tb13 vss 4f
cw_tb14 tb14 vss 4f
cw_tb15 tb15 vss 4f
cw_tb16 tb16 vss 10f
cw_tb17 tb17 vss 4f
cw_tb18 tb18 vss 4f
cw_tb19 tb19 vss 4f
cw_tb20 tb20 vss 4f
cw_tb21 tb21 vss 4f
cw_tb22 tb22 vss 4f
cw_tb23 tb23 vss 4f
cw_tb24 tb24 vss 10f
cw_tb25 tb25 vss 4f
cw_tb26 tb26 vss 4f
cw_tb27 tb27 vss 4f
cw_tb28 tb28 vss 4f
cw_tb29 tb29 vss 4f
cw_tb30 tb30 vss 4f
cw_tb31 tb31 vss 4f
.ends bank
