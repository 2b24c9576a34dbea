* SIAQ gain DAC bench, all 16 codes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/siaq_gain_dac.spice
.option temp=27

* supplies
VDD vdd 0 1.8
VSS vss 0 0

* 10 uA reference with a finite source impedance
IREF vdd iref_src 10u
RREF vdd iref_src 10meg
VREF iref_src iref 0

* gain code
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VG3 g3 0 0

* I_G is sunk from IXR, held at the servo diode's level
VIX vdd ixr 0.75
XDAC vdd vss iref g0 g1 g2 g3 ixr vcb siaq_gain_dac

.control
set num_threads=1
let supply = @vdd[dc]

* results live in the const plot, so they survive each new op plot
setplot const
let ix = vector(16)
let code = 0
while code < 16
  foreach bit 0 1 2 3
    let level = supply*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vg$bit dc = $&level
  end
  op
  let const.ix[code] = i(vix)
  let const.code = code + 1
end

* I_G falls by one fine unit a code
let steps = ix[0,14] - ix[1,15]
let step_min_na = 1e9 * vecmin(steps)
let step_max_na = 1e9 * vecmax(steps)
let falling = 0
if vecmin(steps) > 0
  let falling = 1
end
let ix_g0_ua = 1e6 * ix[0]
let ix_g8_ua = 1e6 * ix[8]
let ix_g15_ua = 1e6 * ix[15]

echo "ix_g0_ua = $&ix_g0_ua"
echo "ix_g8_ua = $&ix_g8_ua"
echo "ix_g15_ua = $&ix_g15_ua"
echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"
echo "falling = $&falling"
.endc
.end
