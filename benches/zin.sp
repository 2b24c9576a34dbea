* SIAQ squarer input impedance, DC to 1 MHz
* written by benches/gen_decks.py
.include cells/siaq_core.spice
.include cells/siaq_top.spice

* supply and bias source, 10 uA from 10 Mohm || 200 fF to VDD
vdd vdd 0 dc {vdd}
ibias vdd ibias dc 10u
rbias vdd ibias 10meg
cbias vdd ibias 200f

* inputs, Norton sources of 1 Mohm || 200 fF returned to V_SRC
vsrc src 0 dc 0.65
iix src ix dc 0
rix src ix 1meg
cix src ix 200f
iiy src iy dc 0
riy src iy 1meg
ciy src iy 200f
* static codes at the nominal trim from benches/nominal_trim.json, G = 7, OS = 0
vg0 g0 0 dc {vdd}
vg1 g1 0 dc {vdd}
vg2 g2 0 dc {vdd}
vg3 g3 0 dc 0
vos0 os0 0 dc 0
vos1 os1 0 dc 0
vos2 os2 0 dc 0
vos3 os3 0 dc 0
vos4 os4 0 dc 0
vos5 os5 0 dc 0
* load, 200 fF and a low-voltage nfet cascode mirror biased with 20 uA
vmeas iout lin dc 0
cload iout 0 200f
ibl vdd lin dc 20u
xl1 ls lin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vlc lc 0 dc 1.05
xl1c lin lc ls 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ls2 lin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2c vdd lc ls2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the macro has its own supply branch, so idd leaves out the bench sources
vidd vdd vddm dc 0
xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top
iac1 0 xdut.s1 dc 0 ac 0
iac2 0 xdut.s2 dc 0 ac 0
iac3 0 xdut.s3 dc 0 ac 0
iac4 0 xdut.s4 dc 0 ac 0

.control
setplot const
let zmax = 0
alter iix dc = 0u
alter iiy dc = 0u
alter iac1 acmag = 1
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s1)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 1
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s2)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 1
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s3)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 1
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s4)))
if z > const.zmax
let const.zmax = z
end
alter iix dc = 10u
alter iiy dc = 10u
alter iac1 acmag = 1
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s1)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 1
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s2)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 1
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s3)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 1
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s4)))
if z > const.zmax
let const.zmax = z
end
alter iix dc = -10u
alter iiy dc = -10u
alter iac1 acmag = 1
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s1)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 1
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s2)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 1
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s3)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 1
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s4)))
if z > const.zmax
let const.zmax = z
end
alter iix dc = 10u
alter iiy dc = -10u
alter iac1 acmag = 1
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s1)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 1
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s2)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 1
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s3)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 1
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s4)))
if z > const.zmax
let const.zmax = z
end
alter iix dc = -10u
alter iiy dc = 10u
alter iac1 acmag = 1
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s1)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 1
alter iac3 acmag = 0
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s2)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 1
alter iac4 acmag = 0
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s3)))
if z > const.zmax
let const.zmax = z
end
alter iac1 acmag = 0
alter iac2 acmag = 0
alter iac3 acmag = 0
alter iac4 acmag = 1
ac dec 10 1 1meg
let z = vecmax(mag(v(xdut.s4)))
if z > const.zmax
let const.zmax = z
end
let zin_ohm = const.zmax
print zin_ohm
alter iix dc = 0
alter iiy dc = 0
op
print v(iout)
.endc
.end
