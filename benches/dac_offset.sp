* SIAQ offset DAC bench, all 64 codes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/siaq_offset_dac.spice
.option temp=27

* supplies
VDD vdd 0 1.8
VDAC vdd_dac vdd 0
VSS vss 0 0

* 300 nA reference sunk from IREF (about 21 nA units) with a finite source impedance
IREF iref_src 0 300n
RREF iref_src 0 10meg
VREF iref iref_src 0

* offset code, OS5 is the sign
VOS0 os0 0 0
VOS1 os1 0 0
VOS2 os2 0 0
VOS3 os3 0 0
VOS4 os4 0 0
VOS5 os5 0 0

XDAC vdd_dac vss iref os0 os1 os2 os3 os4 os5 sump_dac sumn_dac siaq_offset_dac

* output mirror inputs
* The 10 uA sinks stand in for the multiplier current, so SUMP and SUMN
* sit near 1.2 V as they do behind the common-gate devices in the macro.
XLOADP sump sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADN sumn sumn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IBIASP sump 0 10u
IBIASN sumn 0 10u
VMP sump sump_dac 0
VMN sumn sumn_dac 0

.control
set num_threads=1
let supply = @vdd[dc]

* results live in the const plot, so they survive each new op plot
let into_p = vector(64)
let into_n = vector(64)
let idd = vector(64)
let iref_na = 0
let v_sump_fs = 0
let v_sumn_fs = 0

let code = 0
while code < 64
  * code bits onto the pins
  let rest = code
  let b0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b3 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b4 = rest - 2 * floor(rest / 2)
  let b5 = floor(rest / 2)
  let v0 = supply * b0
  let v1 = supply * b1
  let v2 = supply * b2
  let v3 = supply * b3
  let v4 = supply * b4
  let v5 = supply * b5
  alter vos0 dc = $&v0
  alter vos1 dc = $&v1
  alter vos2 dc = $&v2
  alter vos3 dc = $&v3
  alter vos4 dc = $&v4
  alter vos5 dc = $&v5

  op
  let into_p[code] = -1e9 * i(vmp)
  let into_n[code] = -1e9 * i(vmn)
  let idd[code] = -1e9 * i(vdac)
  if code = 31
    let iref_na[0] = 1e9 * i(vref)
    let v_sumn_fs[0] = v(sumn)
  end
  if code = 63
    let v_sump_fs[0] = v(sump)
  end
  let code = code + 1
end

* OS5 = 0 sources into SUMN (codes 0 to 31), OS5 = 1 into SUMP (32 to 63)
let selected_n = into_n[0,31]
let selected_p = into_p[32,63]
let unselected_n = into_n[32,63]
let unselected_p = into_p[0,31]
let steps_p = selected_p[1,31] - selected_p[0,30]
let steps_n = selected_n[1,31] - selected_n[0,30]

let step_min_na = vecmin(steps_p)
if vecmin(steps_n) < step_min_na
  let step_min_na = vecmin(steps_n)
end
let step_max_na = vecmax(steps_p)
if vecmax(steps_n) > step_max_na
  let step_max_na = vecmax(steps_n)
end
let full_scale_na = selected_p[31]
let full_scale_sumn_na = selected_n[31]
let leak_off_na = vecmax(abs(unselected_p))
if vecmax(abs(unselected_n)) > leak_off_na
  let leak_off_na = vecmax(abs(unselected_n))
end
let monotonic = 0
if step_min_na > 0
  let monotonic = 1
end
* the same figures against the reference that actually arrives
let lsb_na = iref_na / 14
let step_min_lsb = step_min_na / lsb_na
let step_max_lsb = step_max_na / lsb_na
let full_scale_error_pct = 100 * (full_scale_na / (31 * lsb_na) - 1)
let idd_max_na = vecmax(idd)
let idd_min_na = vecmin(idd)

echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"
echo "full_scale_na = $&full_scale_na"
echo "full_scale_sumn_na = $&full_scale_sumn_na"
echo "leak_off_na = $&leak_off_na"
echo "monotonic = $&monotonic"
echo "iref_na = $&iref_na"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "full_scale_error_pct = $&full_scale_error_pct"
echo "idd_dac_max_na = $&idd_max_na"
echo "idd_dac_min_na = $&idd_min_na"
echo "v_sump = $&v_sump_fs"
echo "v_sumn = $&v_sumn_fs"
.endc

.end
