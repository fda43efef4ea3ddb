* rising-edge master-slave flip-flop
.subckt dff d clk q vdd vss

* local clocks
xck_n ck_n clk vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drives four latch gates plus the next inverter
xck_p ck_n clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ twice n for equal edges
xcp_n ck_p ck_n vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drives four latch gates
xcp_p ck_p ck_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ twice n for equal edges

* master, transparent while clk is low
xtm_n d ck_n m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pass gate, d enters without an inverter to save setup time
xtm_p d ck_p m vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ pass gate, pmos wider
xm_n m_n m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the slave pass gate and the keeper
xm_p m_n m vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n for equal edges
xkm_nc m ck_p km_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, weak and off while the master is written
xkm_nd km_n m_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, weak
xkm_pc m ck_n km_p vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ keeper, weak and off while the master is written
xkm_pd km_p m_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ keeper, weak

* slave, transparent while clk is high
xts_n m_n ck_p s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pass gate
xts_p m_n ck_n s vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ pass gate, pmos wider
xs_n s_n s vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the keeper only
xs_p s_n s vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice n for equal edges
xks_nc s ck_n ks_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, weak and off while the slave is written
xks_nd ks_n s_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, weak
xks_pc s ck_p ks_p vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ keeper, weak and off while the slave is written
xks_pd ks_p s_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ keeper, weak

* output inverter, keeps the output load off the slave loop
xq_n q s vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the output wire
xq_p q s vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice n for equal edges
.ends dff
