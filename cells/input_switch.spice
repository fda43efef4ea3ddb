* Input transmission gate and calibration shunt to the slice's own tap
.subckt input_switch vin tap cal calb inp vdd vss
* series gate, on while cal is low; PMOS-led because the input sits 0.65 to 1.05 V
xm1 vin cal inp vdd sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
xm2 vin calb inp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
* shunt to the tap while cal is high, sized as the series gate so the kickback settles alike in both modes
xm3 tap calb inp vdd sg13_lv_pmos w=4u l=0.13u as=1.4p ad=1.4p ps=8.7u pd=8.7u
xm4 tap cal inp vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends input_switch
