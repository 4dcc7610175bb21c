Split varactor of one side, C(V) at 70 GHz with the base and emitter at the core's own DC levels
.include ../spice/dband_lo.spice

* core, tail filter and tail for the DC levels
vcc vcc 0 {vdd}
ven en 0 {vdd}
iref vcc iref 0.5m
vdrive vtune_src 0 0
rdrive vtune_src vtune 100
xcore vcc 0 en vtune base_p base_n ct emit_p emit_n colpitts_core
xfilter emit_p emit_n tail_p tail_n tail_filter
xtail vcc 0 iref en tail_p tail_n tail_mirror
xtank base_p ct base_n lo_tank

* Both sections with their DC blocks and feeds as placed in colpitts_core, source and drain of
* both on tune_lo. The feeds carry DC current, so at each point the gate, emitter and vtune
* sources take the core's own levels.
vgate gate 0 1.2 ac 1
vset vset 0 0
vemit emit 0 0.4
XMVH tune_lo gate tune_lo tune_hi sg13_lv_pmos w=14e-6 l=1.0e-6 ng=14 m=1
XMVL tune_lo gate tune_lo tune_lo sg13_lv_pmos w=18e-6 l=1.0e-6 ng=18 m=1
XCBH tune_hi emit cap_cmim w=18.71e-6 l=18.71e-6 m=1
XCBL tune_lo emit cap_cmim w=21.215e-6 l=21.215e-6 m=1
XRHA tune_hi vset 0 rppd w=2e-6 l=2.31e-6 m=1 b=0
XRHB tune_hi vcc 0 rppd w=1e-6 l=11.4e-6 m=1 b=0
XRLA tune_lo vset 0 rppd w=2e-6 l=3.05e-6 m=1 b=0
XRLB tune_lo 0 0 rppd w=2e-6 l=7.47e-6 m=1 b=0

.control
let points = 25
let vtune_pts = vector(points) * 0.05
let cap_pts = vector(points) * 0
let base_pts = vector(points) * 0
let pin_pts = vector(points) * 0
let emit_pts = vector(points) * 0
let index = 0
while index < points
  let vnow = vtune_pts[index]
  alter vdrive dc = vnow

  * the core's levels at this Vtune
  op
  let const.base_pts[const.index] = v(base_p)
  let const.pin_pts[const.index] = v(vtune)
  let const.emit_pts[const.index] = v(emit_p)
  setplot const
  let base_now = base_pts[index]
  let pin_now = pin_pts[index]
  let emit_now = emit_pts[index]
  alter vgate dc = base_now
  alter vset dc = pin_now
  alter vemit dc = emit_now

  ac lin 1 70g 70g
  let const.cap_pts[const.index] = -imag(i(vgate)) / (2 * pi * 70e9)
  destroy all
  setplot const
  let index = index + 1
end

* midpoint, ratio and monotonicity
let cap_first = cap_pts[0]
let cap_last = cap_pts[points - 1]
let cap_half = (cap_first + cap_last) / 2
let cv_ratio = vecmax(cap_pts) / vecmin(cap_pts)
let steps = cap_pts[1, points - 1] - cap_pts[0, points - 2]
let rising = mean(steps gt 0) * (points - 1)
let falling = mean(steps lt 0) * (points - 1)
let cv_monotonic = (rising eq points - 1) or (falling eq points - 1)
let cv_mid_v = -1
let index = 1
while index < points
  let above = cap_pts[index - 1] - cap_half
  let below = cap_pts[index] - cap_half
  if above * below le 0
    if cv_mid_v lt 0
      let cv_mid_v = vtune_pts[index - 1] + 0.05 * above / (above - below)
    end
  end
  let index = index + 1
end

print vtune_pts pin_pts base_pts cap_pts
print cv_mid_v
print cv_ratio
print cv_monotonic
.endc
.end
