* cal buffer, two inverters to the slices' own cal inputs
.subckt cal_buffer cal cal_slices vdd vss
xin_n cal_n cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum load on the controller's output
xin_p cal_n cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n for equal edges
xout_n cal_slices cal_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 31 buffer inputs and the 530 um spine, about 0.2 pF
xout_p cal_slices cal_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice n for equal edges
.ends cal_buffer
