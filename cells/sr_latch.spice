* NAND set-reset latch behind the comparator
.subckt sr_latch s_n r_n t vdd vss

* cross-coupled NANDs, identical so that both comparator outputs see the same load
xset_na q s_n set_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, small load on the comparator
xset_nb set_s q_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xset_pa q s_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one pmos pulls up alone
xset_pb q q_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one pmos pulls up alone
xrst_na q_n r_n rst_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series, small load on the comparator
xrst_nb rst_s q vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xrst_pa q_n r_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one pmos pulls up alone
xrst_pb q_n q vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one pmos pulls up alone

* output buffer
xout_n t q_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ encoder select fan-out of up to 30 fF plus 10 fF of wire
xout_p t q_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ twice n for equal edges
.ends sr_latch
