* SIAQ gain DAC bench, all 16 codes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/siaq_gain_dac.spice
.option temp=27

* supplies
* The DAC has its own VDD source so that its supply current can be read
* apart from the reference and the loads.
VDD vdd 0 1.8
VDAC vdd_dac vdd 0
VSS vss 0 0

* 10 uA reference with a finite source impedance
IREF vdd iref_src 10u
RREF vdd iref_src 10meg
VREF iref_src iref 0

* gain code
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VG3 g3 0 1.8

XDAC vdd_dac vss iref g0 g1 g2 g3 pb vcb siaq_gain_dac

* squarer bias copies, five unit pfets under a cascode each, drains held at 1.0 V
VCOPY copy 0 1.0
.subckt squarer_copy VDD PB VCB D
XA S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XB S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XC S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XD S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XE S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XK D VCB S VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends squarer_copy
VC1 copy copy1 0
XC1 vdd pb vcb copy1 squarer_copy
XC2 vdd pb vcb copy squarer_copy
XC3 vdd pb vcb copy squarer_copy
XC4 vdd pb vcb copy squarer_copy
XC5 vdd pb vcb copy squarer_copy
XC6 vdd pb vcb copy squarer_copy
XC7 vdd pb vcb copy squarer_copy
XC8 vdd pb vcb copy squarer_copy

.control
set num_threads=1
let supply = @vdd[dc]

* results live in the const plot, so they survive each new op plot
let ib = vector(16)
let mirrored = vector(16)
let iref_g8 = 0
let idd_g8 = 0
let pb_g8 = 0
let viref_g8 = 0

let code = 0
while code < 16
  * code bits onto the pins
  let rest = code
  let b0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b2 = rest - 2 * floor(rest / 2)
  let b3 = floor(rest / 2)
  let v0 = supply * b0
  let v1 = supply * b1
  let v2 = supply * b2
  let v3 = supply * b3
  alter vg0 dc = $&v0
  alter vg1 dc = $&v1
  alter vg2 dc = $&v2
  alter vg3 dc = $&v3

  op
  * IB_total is the sum of the four bias diode currents inside the DAC
  let ib[code] = abs(@m.xdac.xbias1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdac.xbias2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdac.xbias3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdac.xbias4.msky130_fd_pr__pfet_01v8_lvt[id])
  let mirrored[code] = abs(i(vc1))
  if code = 8
    let iref_g8[0] = i(vref)
    let idd_g8[0] = -i(vdac)
    let pb_g8[0] = v(pb)
    let viref_g8[0] = v(iref)
  end
  let code = code + 1
end

let steps = ib[1,15] - ib[0,14]
let step_min_na = 1e9 * vecmin(steps)
let step_max_na = 1e9 * vecmax(steps)
let monotonic = 0
if vecmin(steps) > 0
  let monotonic = 1
end
let ib_g0 = ib[0]
let ib_g8 = ib[8]
let ib_g15 = ib[15]
let copy_ratio_g8 = 0.8 * mirrored[8] / ib[8]

echo "ib_g0 = $&ib_g0"
echo "ib_g8 = $&ib_g8"
echo "ib_g15 = $&ib_g15"
echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"
echo "monotonic = $&monotonic"
echo "iref = $&iref_g8"
echo "idd_dac = $&idd_g8"
echo "v_pb = $&pb_g8"
echo "v_iref = $&viref_g8"
echo "copy_ratio = $&copy_ratio_g8"
.endc

.end
