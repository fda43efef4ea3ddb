* One comparator slice: input switch, preamp, StrongARM with trim, output latch
.subckt slice vin tap clk vbias cal trim0 trim1 trim2 trim3 t vdd vss
xcalb calb cal vdd vss slice_inverter
xswitch vin tap cal calb inp vdd vss input_switch
* replica switch, always on, gives the tap side the same R*C and kickback path
xreplica tap tap vss vdd inn vdd vss input_switch
xpre inp inn vbias outp outn vdd vss preamp
xlatch outp outn clk vbias soutp soutn nodea nodeb vdd vss strongarm
xtrim nodea nodeb trim0 trim1 trim2 trim3 cal vdd vss trim_array
* outputs fall on the losing side: soutn falls when vin is above the tap
xsr soutn soutp t vdd vss sr_latch
* wire estimates at 0.2 fF/um
cinp inp vss 2f
cinn inn vss 2f
coutp outp vss 3f
coutn outn vss 3f
cnodea nodea vss 1f
cnodeb nodeb vss 1f
csoutp soutp vss 2f
csoutn soutn vss 2f
.ends slice

.subckt slice_inverter y a vdd vss
* cal driver, minimum size
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
.ends slice_inverter
