* clock buffer, two in-phase outputs
.subckt clock_buffer clk clk_slices clk_reg vdd vss

* taper to the comparator spine, fan-out about 4 a stage
* Junctions of the multi-finger devices follow the kit's formula for shared diffusions.
xs1_n c1 clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small load on the clock input
xs1_p c1 clk vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice n for equal edges
xs2_n c2 c1 vss vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ four times the first stage
xs2_p c2 c1 vdd vdd sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ twice n for equal edges
xs3_n c3 c2 vss vss sg13_lv_nmos w=48u l=0.13u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ four times the second stage
xs3_p c3 c2 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=8 as=21.84p ad=18.24p ps=123.64u pd=99.04u $ twice n for equal edges
xs4_n clk_slices c3 vss vss sg13_lv_nmos w=128u l=0.13u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u $ 1.0 pF spine with edges under 60 ps at ss_cold
xs4_p clk_slices c3 vdd vdd sg13_lv_pmos w=384u l=0.13u ng=24 as=77.76p ad=72.96p ps=425.72u pd=393.12u $ three times n, the rising edge was the slower one

* register branch
xr1_n r1 c2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the second stage
xr1_p r1 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice n for equal edges
xr2_n clk_reg r1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ five flip-flop clocks plus about 40 fF of wire
xr2_p clk_reg r1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice n for equal edges
.ends clock_buffer
