* Complementary trim on the StrongARM integrating nodes
.subckt trim_array nodea nodeb trim0 trim1 trim2 trim3 cal vdd vss

* bit buffers
* Each bit's first inverter gives the inverse for the node b units and its second the true level for
* node a, so the controller's bridges drive no switch gate.
xi0n bit0n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xi0p bit0n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xt0n bit0 bit0n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xt0p bit0 bit0n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xi1n bit1n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xi1p bit1n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xt1n bit1 bit1n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xt1p bit1 bit1n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xi2n bit2n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xi2p bit2n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xt2n bit2 bit2n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xt2p bit2 bit2n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xi3n bit3n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xi3p bit3n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xt3n bit3 bit3n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xt3p bit3 bit3n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xicn caln cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xicp caln cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n
xtcn calt caln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gate load only
xtcp calt caln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice n

* node a units, code c switches c of them in
xa0 nodea a0 cap_cmim w=1.2u l=1.2u
xa1a nodea a1 cap_cmim w=1.2u l=1.2u
xa1b nodea a1 cap_cmim w=1.2u l=1.2u
xa2a nodea a2 cap_cmim w=1.2u l=1.2u
xa2b nodea a2 cap_cmim w=1.2u l=1.2u
xa2c nodea a2 cap_cmim w=1.2u l=1.2u
xa2d nodea a2 cap_cmim w=1.2u l=1.2u
xa3a nodea a3 cap_cmim w=1.2u l=1.2u
xa3b nodea a3 cap_cmim w=1.2u l=1.2u
xa3c nodea a3 cap_cmim w=1.2u l=1.2u
xa3d nodea a3 cap_cmim w=1.2u l=1.2u
xa3e nodea a3 cap_cmim w=1.2u l=1.2u
xa3f nodea a3 cap_cmim w=1.2u l=1.2u
xa3g nodea a3 cap_cmim w=1.2u l=1.2u
xa3h nodea a3 cap_cmim w=1.2u l=1.2u
* bottom plates to vss, so each switch works at ground; widths scale with their units
xsa0 a0 bit0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsa1 a1 bit1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2 a2 bit2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa3 a3 bit3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* node b units, the same through the inverse bits, 15 - c of them in
xb0 nodeb b0 cap_cmim w=1.2u l=1.2u
xb1a nodeb b1 cap_cmim w=1.2u l=1.2u
xb1b nodeb b1 cap_cmim w=1.2u l=1.2u
xb2a nodeb b2 cap_cmim w=1.2u l=1.2u
xb2b nodeb b2 cap_cmim w=1.2u l=1.2u
xb2c nodeb b2 cap_cmim w=1.2u l=1.2u
xb2d nodeb b2 cap_cmim w=1.2u l=1.2u
xb3a nodeb b3 cap_cmim w=1.2u l=1.2u
xb3b nodeb b3 cap_cmim w=1.2u l=1.2u
xb3c nodeb b3 cap_cmim w=1.2u l=1.2u
xb3d nodeb b3 cap_cmim w=1.2u l=1.2u
xb3e nodeb b3 cap_cmim w=1.2u l=1.2u
xb3f nodeb b3 cap_cmim w=1.2u l=1.2u
xb3g nodeb b3 cap_cmim w=1.2u l=1.2u
xb3h nodeb b3 cap_cmim w=1.2u l=1.2u
xsb0 b0 bit0n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb1 b1 bit1n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2 b2 bit2n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb3 b3 bit3n vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* half step, one unit on node b while cal is high
* It lowers the threshold by half a code, so the frozen threshold lands within half a step of the tap.
xbh nodeb bh cap_cmim w=1.2u l=1.2u
xsbh bh calt vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* its dummy on node a, switch held off, balances the off unit's coupling with cal low
xah nodea ah cap_cmim w=1.2u l=1.2u
xsah ah vss vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends trim_array
