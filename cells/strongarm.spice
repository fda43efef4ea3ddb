* StrongARM latch, precharged high while clk is low
.subckt strongarm inp inn clk vbias outp outn nodea nodeb vdd vss
* input pair; WL 1.6 um2 to cut the latch's share of the input offset
xm1 nodea inp tail vss sg13_lv_nmos w=8u l=0.2u ng=4 as=0.8p ad=0.8p ps=10u pd=10u
xm2 nodeb inn tail vss sg13_lv_nmos w=8u l=0.2u ng=4 as=0.8p ad=0.8p ps=10u pd=10u
* clocked tail
xm3 tail clk source vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=12u pd=12u
* current limit from vbias, about 380 uA with 12 um2 of gate on vbias, so the trim step follows the supply less
xm4 source vbias vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=2.0p ad=2.0p ps=16u pd=16u
* regenerative pair, minimum length for the time constant
xm5 outn outp nodea vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm6 outp outn nodeb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm7 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm8 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
* precharge of outputs and integrating nodes
xm9 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm10 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm11 nodea clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm12 nodeb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
.ends strongarm
