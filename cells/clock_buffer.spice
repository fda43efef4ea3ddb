* clock buffer, two in-phase outputs
.subckt clock_buffer clk clk_slices clk_reg vdd vss

* taper to the comparator spine, 31 slices' clock inputs and 106 fF of wire (0.87 pF at ss_cold)
* Junctions of the multi-finger devices follow the kit's formula for shared diffusions.
xs1_n c1 clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small load on the clock input
xs1_p c1 clk vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice n for equal edges
xs2_n c2 c1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fan-out about 4 into the third stage and the register branch
xs2_p c2 c1 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice n for equal edges
xs3_n c3 c2 vss vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ its fall turns on the last pmos, so it is wider than a plain 2:1 inverter
xs3_p c3 c2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ only sets the precharge edge
xs4_n clk_slices c3 vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ falling spine edge 110 ps at ss_cold, the precharge edge, which has half a period
xs4_p clk_slices c3 vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u $ rising spine edge 95 ps at ss_cold, the sampling edge, where 120 ps cost a slice only 23 ps of clock-to-t

* register branch, 36 flip-flop clocks of the bank and output register and 300 um of wire (0.14 pF)
xr1_n r1 c2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sized with r2 so that clk_reg rises with the spine
xr1_p r1 c2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice n for equal edges
xr2_n clk_reg r1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ only the rising edge is timed, so less than half the pmos
xr2_p clk_reg r1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ clk_reg rises 7 ps after the spine at ss_cold and 1 ps at ff_cold
.ends clock_buffer
