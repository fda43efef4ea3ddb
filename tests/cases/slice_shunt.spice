* A slice subcircuit cut down to its input switch, written for the calibration-shunt edit of cal_match
.subckt slice vin tap clk vbias cal trim0 trim1 trim2 trim3 t vdd vss
X1 inp calt vin inp sg13_lv_pmos w=3u l=0.13u
X2 inp calb tap inp sg13_lv_pmos w=3u l=0.13u
X3 tap calb inp inp sg13_lv_pmos w=3u l=0.13u
X4 tap vss inn inn sg13_lv_pmos w=3u l=0.13u
X5 calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends slice
.subckt ladder vrefh vrefl tap1 vss
X9 tap calb inp inp sg13_lv_pmos w=3u l=0.13u
.ends ladder
