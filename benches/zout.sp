* SIAQ output impedance at 1 kHz over the compliance range
.include benches/trim_codes.spice
.include benches/testbench.spice
.include cells/siaq_core.spice
.include cells/siaq_body.spice
.include cells/siaq_top.spice

* IOUT forced here, the testbench load is left idle
xdut vddm 0 ibias ix iy iforce g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top
vforce iforce 0 dc 0.85 ac 1

.control
* inputs at zero and at full scale, IOUT pin at both ends and the middle of its range
setplot const
compose pointx values 0 10u 10u
compose pointy values 0 10u (-10u)
compose level values 0.5 0.85 1.2
let zmin = 1e15
let point = 0

while point < length(pointx)
  let x = pointx[point]
  let y = pointy[point]
  alter iix dc = $&x
  alter iiy dc = $&y
  let step = 0
  while step < length(level)
    let v = level[step]
    alter vforce dc = $&v
    ac lin 1 1k 1k
    let z = 1/mag(i(vforce))
    if z < const.zmin
      let const.zmin = z
    end
    let const.step = const.step + 1
  end
  let const.point = const.point + 1
end

let zout_mohm = const.zmin/1e6
print zout_mohm
.endc
.end
