* StrongARM latch, precharged high while clk is low
.subckt strongarm inp inn clk vbias outp outn nodea nodeb vdd vss
* input pair; WL 1.6 um2 to cut the latch's share of the input offset
xm1 nodea inp tail vss sg13_lv_nmos w=8u l=0.2u ng=4 as=0.8p ad=0.8p ps=10u pd=10u
xm2 nodeb inn tail vss sg13_lv_nmos w=8u l=0.2u ng=4 as=0.8p ad=0.8p ps=10u pd=10u
* clocked tail
xm3 tail clk source vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.4p ad=1.4p ps=12u pd=12u
* current limit from vbias, so the trim step follows the supply less; about 640 uA at tt with 0.3 V on
* its drain, 1.5 times the first draw, which took the drawn slice's hysteresis at ss_cold from 1.25 to
* 0.66 mV; 18 um2 of gate on vbias
xm4 source vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
* regenerative pair, minimum length for the time constant; 4 um so that the devices, not the 14 to 16 fF
* of drawn wiring on each output, set it
xm5 outn outp nodea vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm6 outp outn nodeb vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm7 outn outp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm8 outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* precharge of outputs and integrating nodes; 3 um on the outputs left the drawn slice's hysteresis
* unchanged at ss_cold and cost 0.16 mW
xm9 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm10 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm11 nodea clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm12 nodeb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
.ends strongarm
