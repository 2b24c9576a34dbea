* SIAQ trim steps and ranges
.include benches/trim_codes.spice
.include benches/testbench.spice
.include cells/siaq_core.spice
.include cells/siaq_body.spice
.include cells/siaq_top.spice

xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top

.control
setplot const
let vsup = @vdd[dc]
let base = 0
let up1 = 0
let down1 = 0
let down31 = 0
let gain = vector(16)
let code = 0
let high = 0

* offset code, OS[5] the sign, gain code at its nominal value
foreach bit 0 1 2 3 4 5
  alter vos$bit dc = 0
end
op
let const.base = i(vmeas)
alter vos0 dc = $&vsup
op
let const.up1 = i(vmeas) - base
alter vos5 dc = $&vsup
op
let const.down1 = base - i(vmeas)
foreach bit 1 2 3 4
  alter vos$bit dc = $&vsup
end
op
let const.down31 = base - i(vmeas)
alter vos5 dc = 0
op
let up31 = i(vmeas) - base
let offset_step_na = 1e9*(up1 + down1)/2
let offset_range_ua = 1e6*min(up31, down31)
print offset_step_na offset_range_ua

* gain at every gain code, offset code at zero, from IOUT(10, 10) - IOUT(10, -10)
foreach bit 0 1 2 3 4 5
  alter vos$bit dc = 0
end
alter iix dc = 10u
while code < 16
  foreach bit 0 1 2 3
    let level = vsup*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vg$bit dc = $&level
  end
  alter iiy dc = 10u
  op
  let const.high = i(vmeas)
  alter iiy dc = -10u
  op
  let const.gain[code] = (high - i(vmeas))/20u
  let const.code = code + 1
end
let gain_step = 100*(gain[0,14] - gain[1,15])/gain[0,14]
let gain_step_min_pct = vecmin(gain_step)
let gain_step_max_pct = vecmax(gain_step)
print gain_step_min_pct gain_step_max_pct
.endc
.end
