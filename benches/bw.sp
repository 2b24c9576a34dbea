* SIAQ small-signal bandwidth from iy, ix at 10 uA, least over iy from -10 to 10 uA
.include benches/trim_codes.spice
.include benches/testbench.spice
.include cells/siaq_core.spice
.include cells/siaq_body.spice
.include cells/siaq_top.spice

xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top

.control
alter iix dc = 10u
alter iiy acmag = 1u

* one ac run at each iy, -3 dB taken against the 1 kHz gain of that run
set bw_list = ( )
foreach iyv -10e-6 -5e-6 0 5e-6 10e-6
  alter iiy dc = $iyv
  ac dec 20 1k 1g
  let h = db(mag(i(vmeas))/1u)
  let h0 = h[0]
  meas ac f3 when h=h0-3 fall=1
  let bw_iy_mhz = f3/1e6
  echo at iy $iyv
  print bw_iy_mhz
  set bw_list = ( $bw_list $&bw_iy_mhz )
end

compose bw_all values $bw_list
let bw_mhz = vecmin(bw_all)
print bw_mhz
.endc
.end
