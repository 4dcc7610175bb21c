Varactor C(V) at 70 GHz with the base at the core's own DC level
.include ../spice/dband_lo.spice

* core, tail filter and tail for the base DC
vcc vcc 0 {vdd}
ven en 0 {vdd}
iref vcc iref 0.5m
vdrive vtune_src 0 0
rdrive vtune_src vtune 100
xcore vcc 0 en vtune base_p base_n ct emit_p emit_n colpitts_core
xfilter emit_p emit_n tail_p tail_n tail_filter
xtail vcc 0 iref en tail_p tail_n tail_mirror
xtank base_p ct base_n lo_tank

* varactor and DC block as placed in colpitts_core
vgate gate 0 1.2 ac 1
XMV tune gate tune tune sg13_lv_pmos w=16e-6 l=1.0e-6 ng=16 m=1
XCB tune emit cap_cmim w=20e-6 l=20e-6 m=1
XRT vset tune 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
vset vset 0 0
vemit emit 0 0.4

.control
op
setplot const
let base_dc = op1.v(base_p)
let emit_dc = op1.v(emit_p)
print base_dc emit_dc
alter vgate dc = base_dc
alter vemit dc = emit_dc

let points = 25
let vtune_pts = vector(points) * 0.05
let cap_pts = vector(points) * 0
let index = 0
while index < points
  let vnow = vtune_pts[index]
  alter vset dc = vnow
  ac lin 1 70g 70g
  let const.cap_pts[const.index] = -imag(i(vgate)) / (2 * pi * 70e9)
  destroy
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

print vtune_pts cap_pts
print cv_mid_v
print cv_ratio
print cv_monotonic
.endc
.end
