* One comparator slice: input switch, preamp, StrongARM with trim, output latch
.subckt slice vin tap clk vbias cal trim0 trim1 trim2 trim3 t vdd vss

* cal buffer for the input switch
xcalb calb cal vdd vss slice_inverter
xcalt calt calb vdd vss slice_inverter

xswitch vin tap calt calb inp vdd vss input_switch
* replica switch, always on, gives the tap side the same R*C and kickback path
xreplica tap tap vss vdd inn vdd vss input_switch
xpre inp inn vbias outp outn vdd vss preamp
xlatch outp outn clk vbias soutp soutn nodea nodeb vdd vss strongarm
xtrim nodea nodeb trim0 trim1 trim2 trim3 cal vdd vss trim_array

* output buffers
* Each StrongARM output drives two equal inverters and nothing else, so the latch's state cannot load
* one side more than the other. One inverter alone would hand the NAND latch two lows while both
* outputs are precharged. The stages grow by two, since each drives 12 to 18 fF of drawn wiring.
xbufp1 soutp1 soutp vdd vss slice_buffer
xbufp2 setp soutp1 vdd vss slice_driver
xbufn1 soutn1 soutn vdd vss slice_buffer
xbufn2 setn soutn1 vdd vss slice_driver
* soutn falls when vin is above the tap
xsr setn setp t vdd vss sr_latch

.ends slice

.subckt slice_inverter y a vdd vss
* minimum n, twice p
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends slice_inverter

.subckt slice_buffer y a vdd vss
* twice the minimum, the first stage on a StrongARM output
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends slice_buffer

.subckt slice_driver y a vdd vss
* four times the minimum, for the NAND latch's 5.6 um of gate and the wire to it
xmn y a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends slice_driver
