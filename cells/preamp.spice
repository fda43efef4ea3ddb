* Resistively loaded NMOS preamplifier
.subckt preamp inp inn vbias outp outn vdd vss
* pair W*L 3.5 um2; L 0.22u and W 16u put VGS where the ss_cold bottom rule and the top rule still hold,
* for a gain of 2.9 to 3.4 at ss_cold and ss_hot (review/headroom.py, schematic)
xm1 outn inp tail vss sg13_lv_nmos w=16u l=0.22u ng=4 as=1.6p ad=1.6p ps=20u pd=20u
xm2 outp inn tail vss sg13_lv_nmos w=16u l=0.22u ng=4 as=1.6p ad=1.6p ps=20u pd=20u
* tail 100 uA from the bias rule; narrow-width effect makes 8u carry ten 1u units
xm3 tail vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
* loads 5 kohm, I*R/2 = 0.22 V at tt; 2 um wide, since the kit's 10 nm width spread would give a
* 0.5 um load about 2 mV of input offset (estimate from the mismatch model)
xr1 vdd outn vss rppd w=2u l=38u
xr2 vdd outp vss rppd w=2u l=38u
.ends preamp
