* Input switch and calibration shunt, two PMOS in one n-well tied to inp
.subckt input_switch vin tap cal calb inp vdd vss
* The n-well sits on inp, so both PMOS work with no body effect and their junctions either short to
* inp or bridge the switch. An NMOS beside them would not conduct at the bottom taps at 1.08 V.
xseries vin cal inp inp sg13_lv_pmos w=12u l=0.13u ng=4 as=2.8p ad=2.0p ps=7.9u pd=1.4u $ 0.89 kohm at 0.66 V and ss_cold (schematic DC sweep, 10.7 kohm um); vin on the inner strips
xshunt tap calb inp inp sg13_lv_pmos w=12u l=0.13u ng=4 as=2.8p ad=2.0p ps=7.9u pd=1.4u $ as the series gate, so the kickback settles alike in calibration
.ends input_switch
