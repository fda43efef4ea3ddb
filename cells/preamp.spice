* Resistively loaded NMOS preamplifier, gain about 4
.subckt preamp inp inn vbias outp outn vdd vss
* pair at gm/ID 16 (tt); L 0.3u keeps VGS at 0.33 to 0.46 V for both headroom rules, WL 3.6 um2 for 2 mV sigma
xm1 outn inp tail vss sg13_lv_nmos w=12u l=0.3u ng=4 as=1.2p ad=1.2p ps=15u pd=15u
xm2 outp inn tail vss sg13_lv_nmos w=12u l=0.3u ng=4 as=1.2p ad=1.2p ps=15u pd=15u
* tail 100 uA from the bias rule; narrow-width effect makes 8u carry ten 1u units
xm3 tail vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
* loads 5 kohm, I*R/2 = 0.25 V; rppd so the gain tracks the bias resistor
xr1 vdd outn vss rppd w=0.5u l=9.6u
xr2 vdd outp vss rppd w=0.5u l=9.6u
.ends preamp
