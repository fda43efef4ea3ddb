* 7:3 encoder for a thermometer code on e1..e7
.subckt enc7to3 e1 e2 e3 e4 e5 e6 e7 q2 q1 q0 vdd vss

* inverted e2, e4, e6
xinv2_n e2_n e2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fans out to two or three gates
xinv2_p e2_n e2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice n for equal edges
xinv4_n e4_n e4 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fans out to two or three gates
xinv4_p e4_n e4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice n for equal edges
xinv6_n e6_n e6 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fans out to two or three gates
xinv6_p e6_n e6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice n for equal edges

* q2 = e4
xq2_n q2 e4_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one mux input plus wire
xq2_p q2 e4_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice n for equal edges

* q1 = e6 + e2.!e4
xm1_na m1 e2 m1_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm1_nb m1_s e4_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm1_pa m1 e2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xm1_pb m1 e4_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xq1_na q1 m1 q1_s vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series, output stage
xq1_nb q1_s e6_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series, output stage
xq1_pa q1 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage, one pmos pulls up alone
xq1_pb q1 e6_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage, one pmos pulls up alone

* a_n = !(e7 + e5.!e6)
xa_n7 a_n e7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ single pull-down path
xa_n5 a_n e5 a_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xa_n6 a_s e6_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xa_p7 a_p e7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two in series
xa_p5 a_n e5 a_p vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two in series
xa_p6 a_n e6_n a_p vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two in series

* m3_n = !(e3.!e4), m1_n = !(e1.!e2)
xm3_na m3_n e3 m3_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm3_nb m3_s e4_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm3_pa m3_n e3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xm3_pb m3_n e4_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xm1n_na m1_n e1 m1n_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm1n_nb m1n_s e2_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm1n_pa m1_n e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xm1n_pb m1_n e2_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone

* q0 = !(a_n.m3_n.m1_n)
xq0_na q0 a_n q0_s1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series, output stage
xq0_nb q0_s1 m3_n q0_s2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series, output stage
xq0_nc q0_s2 m1_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series, output stage
xq0_pa q0 a_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage, one pmos pulls up alone
xq0_pb q0 m3_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage, one pmos pulls up alone
xq0_pc q0 m1_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage, one pmos pulls up alone
.ends enc7to3
