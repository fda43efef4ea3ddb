* Constant-gm bias reference with start-up

.subckt bias vbias vdd vss

* output branch
* two units of the vbias rule device (W/L = 1/1 carries 10 uA), doubled to halve the settling time of the
* heavily loaded vbias node
xn1a vbias vbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1b vbias vbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the reference branch, W = 8 um keeps VSG low enough for the core to run at 1.08 V and 100 C
xp1a vbias pg vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1b vbias pg vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* reference branch
* four units against one unit per branch current, the usual K = 4 of a beta multiplier
xn2a pg vbias nr vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2b pg vbias nr vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2c pg vbias nr vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2d pg vbias nr vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L = 2 um for output resistance, since the two mirror sides sit at different VSD
xp2 pg pg vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* about 11.8 kOhm in two segments, set so the rule device carries 10 uA at tt, and W = 1 um as the
* width error sets the matching
xr1 nr nm vss rppd w=1u l=22.7u
xr2 nm vss vss rppd w=1u l=22.7u

* start-up
* weak pull-up of about 1 uA, long and narrow to keep the static current small
xp3 ns vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sense, a rule unit that pulls ns low once vbias carries about a tenth of its final current
xn3 ns vbias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* injection from pg into vbias while ns is high, small because the mirror multiplies its current
xn4 pg ns vbias vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decoupling, 1.35 pF beside 8.1 pF of preamp tail and StrongARM source gates
xc1 vbias vss cap_cmim w=30u l=30u

.ends bias
