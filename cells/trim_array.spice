* Binary-weighted trim on the StrongARM integrating nodes
.subckt trim_array nodea nodeb trim0 trim1 trim2 trim3 cal vdd vss
* unit 1.3u square MIM (about 2.5 fF, a 3 mV step at tt), repeated so that the weights stay binary with the plate fringe
xc0 nodea b0 cap_cmim w=1.3u l=1.3u
xc1a nodea b1 cap_cmim w=1.3u l=1.3u
xc1b nodea b1 cap_cmim w=1.3u l=1.3u
xc2a nodea b2 cap_cmim w=1.3u l=1.3u
xc2b nodea b2 cap_cmim w=1.3u l=1.3u
xc2c nodea b2 cap_cmim w=1.3u l=1.3u
xc2d nodea b2 cap_cmim w=1.3u l=1.3u
xc3a nodea b3 cap_cmim w=1.3u l=1.3u
xc3b nodea b3 cap_cmim w=1.3u l=1.3u
xc3c nodea b3 cap_cmim w=1.3u l=1.3u
xc3d nodea b3 cap_cmim w=1.3u l=1.3u
xc3e nodea b3 cap_cmim w=1.3u l=1.3u
xc3f nodea b3 cap_cmim w=1.3u l=1.3u
xc3g nodea b3 cap_cmim w=1.3u l=1.3u
xc3h nodea b3 cap_cmim w=1.3u l=1.3u
* bottom plates switched to vss, so every switch works at ground; widths scaled with their caps
xm0 b0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xm1 b1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm2 b2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm3 b3 trim3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* eight fixed units on nodeb balance code 1000, behind an always-on twin of the MSB switch
xc4a nodeb b4 cap_cmim w=1.3u l=1.3u
xc4b nodeb b4 cap_cmim w=1.3u l=1.3u
xc4c nodeb b4 cap_cmim w=1.3u l=1.3u
xc4d nodeb b4 cap_cmim w=1.3u l=1.3u
xc4e nodeb b4 cap_cmim w=1.3u l=1.3u
xc4f nodeb b4 cap_cmim w=1.3u l=1.3u
xc4g nodeb b4 cap_cmim w=1.3u l=1.3u
xc4h nodeb b4 cap_cmim w=1.3u l=1.3u
xm4 b4 vdd vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* half step on nodeb while cal is high, two units in series, so the frozen threshold lands within half a step of the tap
xc5a nodeb b5 cap_cmim w=1.3u l=1.3u
xc5b b5 b6 cap_cmim w=1.3u l=1.3u
xm5 b6 cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
* the middle plate needs a DC path for the operating point; an off device gives it one
xm6 b5 vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u

* dummies mirror each node's switched units on the other node, so code 1000 is balanced with cal low
xd0 nodeb d0 cap_cmim w=1.3u l=1.3u
xd1a nodeb d1 cap_cmim w=1.3u l=1.3u
xd1b nodeb d1 cap_cmim w=1.3u l=1.3u
xd2a nodeb d2 cap_cmim w=1.3u l=1.3u
xd2b nodeb d2 cap_cmim w=1.3u l=1.3u
xd2c nodeb d2 cap_cmim w=1.3u l=1.3u
xd2d nodeb d2 cap_cmim w=1.3u l=1.3u
xmd0 d0 vss vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmd1 d1 vss vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmd2 d2 vss vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xd5a nodea d5 cap_cmim w=1.3u l=1.3u
xd5b d5 d6 cap_cmim w=1.3u l=1.3u
xmd5 d6 vss vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmd6 d5 vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u
.ends trim_array
