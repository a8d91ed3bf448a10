bias start-up from a 1 us and a 100 us supply ramp

.include ../cells/bias.sp

* instance counts of the top
.param preamps=26 coarse_pairs=11 fine=8 coarse=7 range=2

* loads
* nbias carries every gate that it feeds in the top: each preamplifier's tail and its four stacked
* bleed units, the four stacked tail units of every coarse and range pair, the core's tail-line unit,
* and the reference and input sink of both transimpedance stages of every fine, coarse and range
* comparator (a range comparator's sink is two pairs wide). pbias carries the coarse and range pairs'
* sources and pcas every cascode finger: the interpolator's 268 split fingers of 0.7 by 0.8 um, the
* coarse and range pairs' cascodes and the core replica's two 42-finger cells.

* fast ramp copy
vfast vfast 0 pwl(0 0 1u {vdd})
xfast vfast 0 nbf pbf pcf bias

vsensef vfast unitf 0
xunitf unitf nbf 0 0 sg13_lv_nmos w=8u l=2u
xpref vfast nbf 0 0 sg13_lv_nmos w=40u l=2u ng=5 m={preamps}
xbleedf vfast nbf 0 0 sg13_lv_nmos w=8u l=2u m={4*preamps}
xcoarsef vfast nbf 0 0 sg13_lv_nmos w=8u l=2u m={4*coarse_pairs}
xfoldf vfast nbf 0 0 sg13_lv_nmos w=8u l=2u
xreff vfast nbf 0 0 sg13_lv_nmos w=3.6u l=8u m={2*fine}
xsinkf vfast nbf 0 0 sg13_lv_nmos w=20u l=16u ng=2 m={2*fine}
xcreff vfast nbf 0 0 sg13_lv_nmos w=1u l=8u m={2*(coarse+range)}
xcsinkf vfast nbf 0 0 sg13_lv_nmos w=6u l=8u m={2*(coarse+2*range)}
xwiref nbf 0 cap_cmim w=36u l=36u

xsrcf sumf pbf vfast vfast sg13_lv_pmos w=16u l=2u ng=2 m={2*coarse_pairs}
xwirepf pbf 0 cap_cmim w=36u l=36u

xcasf 0 pcf sumf vfast sg13_lv_pmos w=187.6u l=0.8u ng=268
xcascoarsef 0 pcf sumf vfast sg13_lv_pmos w=7u l=0.15u ng=10 m={2*coarse_pairs}
xcasreplicaf 0 pcf sumf vfast sg13_lv_pmos w=29.4u l=0.8u ng=42 m=2
xwirecf pcf 0 cap_cmim w=18u l=18u

* slow ramp copy
vslow vslow 0 pwl(0 0 100u {vdd})
xslow vslow 0 nbs pbs pcs bias

vsenses vslow units 0
xunits units nbs 0 0 sg13_lv_nmos w=8u l=2u
xpres vslow nbs 0 0 sg13_lv_nmos w=40u l=2u ng=5 m={preamps}
xbleeds vslow nbs 0 0 sg13_lv_nmos w=8u l=2u m={4*preamps}
xcoarses vslow nbs 0 0 sg13_lv_nmos w=8u l=2u m={4*coarse_pairs}
xfolds vslow nbs 0 0 sg13_lv_nmos w=8u l=2u
xrefs vslow nbs 0 0 sg13_lv_nmos w=3.6u l=8u m={2*fine}
xsinks vslow nbs 0 0 sg13_lv_nmos w=20u l=16u ng=2 m={2*fine}
xcrefs vslow nbs 0 0 sg13_lv_nmos w=1u l=8u m={2*(coarse+range)}
xcsinks vslow nbs 0 0 sg13_lv_nmos w=6u l=8u m={2*(coarse+2*range)}
xwires nbs 0 cap_cmim w=36u l=36u

xsrcs sums pbs vslow vslow sg13_lv_pmos w=16u l=2u ng=2 m={2*coarse_pairs}
xwireps pbs 0 cap_cmim w=36u l=36u

xcass 0 pcs sums vslow sg13_lv_pmos w=187.6u l=0.8u ng=268
xcascoarses 0 pcs sums vslow sg13_lv_pmos w=7u l=0.15u ng=10 m={2*coarse_pairs}
xcasreplicas 0 pcs sums vslow sg13_lv_pmos w=29.4u l=0.8u ng=42 m=2
xwirecs pcs 0 cap_cmim w=18u l=18u

.control
save i(vsensef) i(vsenses)
tran 10n 120u 0 10n

* last time outside 2 percent of the end value, taken on the sample grid
let ifast = i(vsensef)
let islow = i(vsenses)
let last = length(time) - 1
let endfast = ifast[last]
let endslow = islow[last]
let tfast = vecmax((abs(ifast - endfast) gt 0.02 * endfast) * time)
let tslow = vecmax((abs(islow - endslow) gt 0.02 * endslow) * time)
let settlefast = tfast - 1u
let settleslow = tslow - 100u
if settlefast lt 0
  let settlefast = 0
end
if settleslow lt 0
  let settleslow = 0
end
echo "fast ramp: unit $&endfast A at the end, last outside 2 percent $&settlefast s after the ramp"
echo "slow ramp: unit $&endslow A at the end, last outside 2 percent $&settleslow s after the ramp"

* a unit stuck near zero, or one still moving near the end, has not settled within the run,
* so it gets the whole time from its ramp's end to the end of the run
let stop = time[last]
if (endfast lt 2u) or (tfast gt 110u)
  echo "startup: the fast ramp's bias has not settled by the end of the run"
  let settlefast = stop - 1u
end
if (endslow lt 2u) or (tslow gt 110u)
  echo "startup: the slow ramp's bias has not settled by the end of the run"
  let settleslow = stop - 100u
end
let settle = 1e6 * settlefast
if settleslow gt settlefast
  let settle = 1e6 * settleslow
end
echo "settle_us = $&settle"
.endc

.end
