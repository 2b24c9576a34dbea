* SIAQ start-up from a 5 us supply ramp
.include benches/trim_codes.spice
.include benches/testbench.spice
.include cells/siaq_core.spice
.include cells/siaq_body.spice
.include cells/siaq_top.spice

xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top

* pulls the gain servo's integrator to either end of its range during the ramp
isv 0 xdut.sv dc 0 pwl(0 0 40u 0)

.control
* A run settles when the output stays within 1 %FS (100 nA) of its final value. The final
* value must agree with the operating point within 100 nA, and at the nominal codes it
* must also lie within 5 %FS (500 nA) of the product. At the nominal codes the ramp is
* repeated with the servo's integrator held at each end of its range until the supply is up.
setplot const
let worst = 0
let bad = 0
let current = 0
let expected = 0
compose level values 0 10u

foreach codes nominal servo_floor servo_top full
  strcmp other $codes "full"
  strcmp floor $codes "servo_floor"
  strcmp top $codes "servo_top"
  if $floor = 0
    * 4 uA into the integrator keeps IB at its floor
    alter @isv[pwl] = [ 0 4u 5u 4u 5.1u 0 40u 0 ]
  end
  if $top = 0
    * 4 uA out of the integrator drives IB to the top of its range
    alter @isv[pwl] = [ 0 -4u 5u -4u 5.1u 0 40u 0 ]
  end
  if $other = 0
    alter @isv[pwl] = [ 0 0 40u 0 ]
    * every DAC bit set
    alterparam g0=1
    alterparam g1=1
    alterparam g2=1
    alterparam g3=1
    alterparam os0=1
    alterparam os1=1
    alterparam os2=1
    alterparam os3=1
    alterparam os4=1
    alterparam os5=1
    reset
  end
  let step = 0
  while step < length(level)
    let const.current = level[step]
    alter iix dc = $&current
    alter iiy dc = $&current
    op
    let const.expected = i(vmeas)
    tran 10n 40u
    let iload = i(vmeas)
    let final = iload[length(iload)-1]
    print final expected
    if abs(final - expected) > 100n
      let const.bad = 1
    end
    if $other <> 0
      if abs(final - current) > 500n
        let const.bad = 1
      end
    end
    let deviation = abs(iload - final)
    meas tran tlast when deviation=100n fall=last
    if tlast - 5u > const.worst
      let const.worst = tlast - 5u
    end
    let const.step = const.step + 1
  end
end

if const.bad < 0.5
  let settle_us = const.worst*1e6
  print settle_us
end
.endc
.end
