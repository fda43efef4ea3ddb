* Reference ladder, 32 equal rppd segments between vrefl and vrefh
.subckt ladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss
* 4.5 ohm segments (3.5 ohm of body and two 0.5 ohm heads), 2.8 mA at 0.4 V, so that the taps hold
* against the input coupled through 31 preamps. 5 ohm left tap 16 at 2.01 mV rms at the clock edges
* at ss_hot (feedthrough bench, schematic). 1 um long to halve the head-to-head length error.
xr0 vrefl tap1 vss rppd w=74u l=1u
xr1 tap1 tap2 vss rppd w=74u l=1u
xr2 tap2 tap3 vss rppd w=74u l=1u
xr3 tap3 tap4 vss rppd w=74u l=1u
xr4 tap4 tap5 vss rppd w=74u l=1u
xr5 tap5 tap6 vss rppd w=74u l=1u
xr6 tap6 tap7 vss rppd w=74u l=1u
xr7 tap7 tap8 vss rppd w=74u l=1u
xr8 tap8 tap9 vss rppd w=74u l=1u
xr9 tap9 tap10 vss rppd w=74u l=1u
xr10 tap10 tap11 vss rppd w=74u l=1u
xr11 tap11 tap12 vss rppd w=74u l=1u
xr12 tap12 tap13 vss rppd w=74u l=1u
xr13 tap13 tap14 vss rppd w=74u l=1u
xr14 tap14 tap15 vss rppd w=74u l=1u
xr15 tap15 tap16 vss rppd w=74u l=1u
xr16 tap16 tap17 vss rppd w=74u l=1u
xr17 tap17 tap18 vss rppd w=74u l=1u
xr18 tap18 tap19 vss rppd w=74u l=1u
xr19 tap19 tap20 vss rppd w=74u l=1u
xr20 tap20 tap21 vss rppd w=74u l=1u
xr21 tap21 tap22 vss rppd w=74u l=1u
xr22 tap22 tap23 vss rppd w=74u l=1u
xr23 tap23 tap24 vss rppd w=74u l=1u
xr24 tap24 tap25 vss rppd w=74u l=1u
xr25 tap25 tap26 vss rppd w=74u l=1u
xr26 tap26 tap27 vss rppd w=74u l=1u
xr27 tap27 tap28 vss rppd w=74u l=1u
xr28 tap28 tap29 vss rppd w=74u l=1u
xr29 tap29 tap30 vss rppd w=74u l=1u
xr30 tap30 tap31 vss rppd w=74u l=1u
xr31 tap31 vrefh vss rppd w=74u l=1u
.ends ladder
