* clock buffer, two in-phase outputs
.subckt clock_buffer clk clk_slices clk_reg vdd vss

* taper to the comparator spine, 31 slices' clock inputs and 106 fF of wire (0.87 pF at ss_cold)
* Junctions of the multi-finger devices follow the kit's formula for shared diffusions. The precharge
* (falling) edge carries the size; the buffer draws 1.44 mW at tt with its loads (clock_buffer bench).
xs1_n c1 clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small load on the clock input
xs1_p c1 clk vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice n for equal edges
xs2_n c2 c1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ its fall starts the precharge edge through the wide third-stage pmos
xs2_p c2 c1 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ fan-out about 5 into the third stage (60 um) and the register branch
xs3_n c3 c2 vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ its fall turns on the last pmos, the sampling edge
xs3_p c3 c2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ drives the 128 um last nmos for the fast precharge edge
xs4_n clk_slices c3 vss vss sg13_lv_nmos w=128u l=0.13u ng=8 as=29.12p ad=24.32p ps=163.6u pd=131u $ precharge edge 55 ps at ss_cold and 60 ps at ss_hot; at 119 ps the calibrated thresholds sat about 1.5 mV higher at the slow corners (adc_run)
xs4_p clk_slices c3 vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u $ sampling edge 101 ps at ss_cold and 110 ps at ss_hot; a 62 ps sampling edge alone did not move the thresholds

* register branch, 36 flip-flop clocks of the bank and output register and 300 um of wire (0.14 pF)
xr1_n r1 c2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sized with r2 so that clk_reg rises with the spine
xr1_p r1 c2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice n for equal edges
xr2_n clk_reg r1 vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ only the rising edge is timed, so less than half the pmos
xr2_p clk_reg r1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ clk_reg rises 5 ps before the spine at ss_cold and 6.5 ps at tt
.ends clock_buffer
