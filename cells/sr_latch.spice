* NAND set-reset latch behind the output buffers
.subckt sr_latch s_n r_n t vdd vss

* cross-coupled NANDs, identical so that both comparator outputs see the same load
xset_na q s_n set_s vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ two in series, twice the first draw for about 20 fF of drawn wiring on q and q_n; with its pmos 5.6 um of gate on the output buffer
xset_nb set_s q_n vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ two in series
xset_pa q s_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ one pmos pulls up alone
xset_pb q q_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ one pmos pulls up alone
xrst_na q_n r_n rst_s vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ two in series, twice the first draw for about 20 fF of drawn wiring on q and q_n; with its pmos 5.6 um of gate on the output buffer
xrst_nb rst_s q vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u $ two in series
xrst_pa q_n r_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ one pmos pulls up alone
xrst_pb q_n q vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ one pmos pulls up alone

* output buffer
xout_n t q_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sized for the encoder's selects on t8, t16 and t24 (27 fF and 10 fF of wire); t now drives one bank flip-flop and its wire
xout_p t q_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice n for equal edges
.ends sr_latch
