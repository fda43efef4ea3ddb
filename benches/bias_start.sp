bias start-up on a supply ramp with the converter's vbias load

* supply ramp from 100 ns to 1.1 us through 1 ohm
vramp ramp 0 pwl(0 0 100n 0 1.1u {vdd})
rsource ramp vdd 1
vground vss 0 0

xbias vbias vdd vss bias

* 31 preamp tails, drains held at 0.3 V, xtail0 is measured
vdrain tails 0 0.3
vsense tails sense 0
xtail0 sense vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail1 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail2 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail3 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail4 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail5 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail6 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail7 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail8 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail9 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail10 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail11 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail12 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail13 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail14 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail15 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail16 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail17 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail18 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail19 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail20 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail21 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail22 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail23 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail24 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail25 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail26 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail27 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail28 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail29 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u
xtail30 tails vbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.4p ad=1.4p ps=10u pd=10u

* 31 StrongARM tail sources, drains at vss as with the clock low
xarm1 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm2 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm3 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm4 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm5 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm6 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm7 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm8 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm9 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm10 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm11 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm12 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm13 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm14 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm15 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm16 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm17 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm18 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm19 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm20 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm21 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm22 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm23 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm24 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm25 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm26 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm27 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm28 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm29 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm30 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u
xarm31 vss vbias vss vss sg13_lv_nmos w=36u l=0.5u ng=6 as=3.0p ad=3.0p ps=24u pd=24u

.control
save i(vsense)
tran 2n 5u 0 2n

* A tail still below 10 uA at the end means the reference never left its zero-current state, and
* drift above 1 % over the last 1 us means the end value is not final. Both leave start_ns unprinted.
let tail = i(vsense)
let final = tail[length(tail) - 1]
let tail_ua = final * 1e6
print tail_ua
if abs(final) lt 10u
  echo "bias_start: tail current never rose, no start_ns"
else
  let late = time ge 4u
  let drift = vecmax(abs(tail - final) * late) / abs(final)
  if drift gt 0.01
    echo "bias_start: tail current still drifting at the end, no start_ns"
  else
    let outside = abs(tail - final) gt 0.05 * abs(final)
    let start_ns = (vecmax(time * outside) - 1.1u) * 1e9
    if start_ns lt 0
      let start_ns = 0
    end
    print start_ns
  end
end
.endc

.end
