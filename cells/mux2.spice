* 2:1 multiplexer, y = s ? b : a
.subckt mux2 a b s y vdd vss

* select inverter
xsel_n s_n s vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drives one NAND input
xsel_p s_n s vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ twice n for equal edges

* a_n = !(a.s_n), b_n = !(b.s)
xa_nd a_n a a_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, data next to the output
xa_ns a_s s_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xa_pd a_n a vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one pmos pulls up alone
xa_ps a_n s_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one pmos pulls up alone
xb_nd b_n b b_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, data next to the output
xb_ns b_s s vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xb_pd b_n b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one pmos pulls up alone
xb_ps b_n s vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small, b is low whenever s falls in a thermometer code

* y = !(a_n.b_n)
xy_na y a_n y_s vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series, drives up to three gates plus wire
xy_nb y_s b_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
xy_pa y a_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xy_pb y b_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
.ends mux2
