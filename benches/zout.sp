* SIAQ output impedance at 1 kHz over the compliance range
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
* output forced across the compliance range
vforce iout 0 dc 0.85 ac 1
* the macro has its own supply branch, so idd leaves out the bench sources
vidd vdd vddm dc 0
xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top

.control
setplot const
let zmin = 1e12
alter iix dc = 0u
alter iiy dc = 0u
alter vforce dc = 0.5
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
alter iix dc = 0u
alter iiy dc = 0u
alter vforce dc = 0.85
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
alter iix dc = 0u
alter iiy dc = 0u
alter vforce dc = 1.2
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
alter iix dc = 10u
alter iiy dc = 10u
alter vforce dc = 0.5
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
alter iix dc = 10u
alter iiy dc = 10u
alter vforce dc = 0.85
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
alter iix dc = 10u
alter iiy dc = 10u
alter vforce dc = 1.2
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
alter iix dc = 10u
alter iiy dc = -10u
alter vforce dc = 0.5
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
alter iix dc = 10u
alter iiy dc = -10u
alter vforce dc = 0.85
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
alter iix dc = 10u
alter iiy dc = -10u
alter vforce dc = 1.2
ac lin 1 1k 1k
let z = 1/mag(i(vforce))
if z < const.zmin
let const.zmin = z
end
let zout_mohm = const.zmin/1e6
print zout_mohm
.endc
.end
