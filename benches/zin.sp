* SIAQ squarer input impedance, DC to 1 MHz
.include benches/trim_codes.spice
.include benches/testbench.spice
.include cells/siaq_core.spice
.include cells/siaq_body.spice
.include cells/siaq_top.spice

xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top

* test currents into the four squarer inputs
iac1 0 xdut.xbody.s1 dc 0 ac 0
iac2 0 xdut.xbody.s2 dc 0 ac 0
iac3 0 xdut.xbody.s3 dc 0 ac 0
iac4 0 xdut.xbody.s4 dc 0 ac 0

.control
* five input points, where each squarer sees u = -20, 0 and +20 uA
setplot const
compose pointx values 0 10u (-10u) 10u (-10u)
compose pointy values 0 10u (-10u) (-10u) 10u
let zmax = 0
let point = 0

while point < length(pointx)
  let x = pointx[point]
  let y = pointy[point]
  alter iix dc = $&x
  alter iiy dc = $&y
  foreach k 1 2 3 4
    alter iac$k acmag = 1
    ac dec 10 1 1meg
    let z = vecmax(mag(v(xdut.xbody.s$k)))
    if z > const.zmax
      let const.zmax = z
    end
    alter iac$k acmag = 0
  end
  let const.point = const.point + 1
end

let zin_ohm = const.zmax
print zin_ohm
alter iix dc = 0
alter iiy dc = 0
op
print v(iout)
.endc
.end
