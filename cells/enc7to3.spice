* 7:3 encoder, q2 = e4, q1 = e6 + e2.!e4, q0 = e7 + e5.!e6 + e3.!e4 + e1.!e2
.subckt enc7to3 e1 e2 e3 e4 e5 e6 e7 q2 q1 q0 vdd vss

* inverted e2, e4, e6
xinv2_n e2_n e2 vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ fans out to two or three gates
xinv2_p e2_n e2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ twice n for equal edges
xinv4_n e4_n e4 vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ fans out to two or three gates
xinv4_p e4_n e4 vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ twice n for equal edges
xinv6_n e6_n e6 vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ fans out to two or three gates
xinv6_p e6_n e6 vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ twice n for equal edges

* q2 = e4
xq2_n q2 e4_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one mux input plus wire
xq2_p q2 e4_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice n for equal edges

* q1 = e6 + e2.!e4 = !(e6_n.m2_n)
xm2_na m2_n e2 m2_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm2_nb m2_s e4_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm2_pa m2_n e2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xm2_pb m2_n e4_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xq1_na q1 m2_n q1_s vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series, output stage
xq1_nb q1_s e6_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series, output stage
xq1_pa q1 m2_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage, one pmos pulls up alone
xq1_pb q1 e6_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage, one pmos pulls up alone

* m5_n = !(e7 + e5.!e6)
xm5_n7 m5_n e7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ single pull-down path
xm5_n5 m5_n e5 m5_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm5_n6 m5_s e6_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm5_p7 m5_p e7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two in series
xm5_p5 m5_n e5 m5_p vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two in series
xm5_p6 m5_n e6_n m5_p vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two in series

* m3_n = !(e3.!e4), m1_n = !(e1.!e2)
xm3_na m3_n e3 m3_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm3_nb m3_s e4_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm3_pa m3_n e3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xm3_pb m3_n e4_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xm1_na m1_n e1 m1_s vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm1_nb m1_s e2_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two in series
xm1_pa m1_n e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone
xm1_pb m1_n e2_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one pmos pulls up alone

* q0 = !(m5_n.m3_n.m1_n)
xq0_na q0 m5_n q0_s1 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ three in series, output stage
xq0_nb q0_s1 m3_n q0_s2 vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ three in series, output stage
xq0_nc q0_s2 m1_n vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u $ three in series, output stage
xq0_pa q0 m5_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ output stage, one pmos pulls up alone
xq0_pb q0 m3_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ output stage, one pmos pulls up alone
xq0_pc q0 m1_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ output stage, one pmos pulls up alone
.ends enc7to3
