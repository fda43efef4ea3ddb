* Reference ladder, 32 equal rppd segments between vrefl and vrefh
.subckt ladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss
* segments of 25 ohm (10u x 0.7u, 500 uA at 0.4 V); wide for a 15 nm width error of 0.15 %
* and a low tap impedance against the input's kickback through the preamp pairs
xr0 vrefl tap1 vss rppd w=10u l=0.7u
xr1 tap1 tap2 vss rppd w=10u l=0.7u
xr2 tap2 tap3 vss rppd w=10u l=0.7u
xr3 tap3 tap4 vss rppd w=10u l=0.7u
xr4 tap4 tap5 vss rppd w=10u l=0.7u
xr5 tap5 tap6 vss rppd w=10u l=0.7u
xr6 tap6 tap7 vss rppd w=10u l=0.7u
xr7 tap7 tap8 vss rppd w=10u l=0.7u
xr8 tap8 tap9 vss rppd w=10u l=0.7u
xr9 tap9 tap10 vss rppd w=10u l=0.7u
xr10 tap10 tap11 vss rppd w=10u l=0.7u
xr11 tap11 tap12 vss rppd w=10u l=0.7u
xr12 tap12 tap13 vss rppd w=10u l=0.7u
xr13 tap13 tap14 vss rppd w=10u l=0.7u
xr14 tap14 tap15 vss rppd w=10u l=0.7u
xr15 tap15 tap16 vss rppd w=10u l=0.7u
xr16 tap16 tap17 vss rppd w=10u l=0.7u
xr17 tap17 tap18 vss rppd w=10u l=0.7u
xr18 tap18 tap19 vss rppd w=10u l=0.7u
xr19 tap19 tap20 vss rppd w=10u l=0.7u
xr20 tap20 tap21 vss rppd w=10u l=0.7u
xr21 tap21 tap22 vss rppd w=10u l=0.7u
xr22 tap22 tap23 vss rppd w=10u l=0.7u
xr23 tap23 tap24 vss rppd w=10u l=0.7u
xr24 tap24 tap25 vss rppd w=10u l=0.7u
xr25 tap25 tap26 vss rppd w=10u l=0.7u
xr26 tap26 tap27 vss rppd w=10u l=0.7u
xr27 tap27 tap28 vss rppd w=10u l=0.7u
xr28 tap28 tap29 vss rppd w=10u l=0.7u
xr29 tap29 tap30 vss rppd w=10u l=0.7u
xr30 tap30 tap31 vss rppd w=10u l=0.7u
xr31 tap31 vrefh vss rppd w=10u l=0.7u
.ends ladder
