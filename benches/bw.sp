* SIAQ small-signal bandwidth from iy, ix at 10 uA
.include benches/trim_codes.spice
.include benches/testbench.spice
.include cells/siaq_core.spice
.include cells/siaq_body.spice
.include cells/siaq_top.spice

xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top

.control
alter iix dc = 10u
alter iiy acmag = 1u
ac dec 20 1k 1g
let h = db(mag(i(vmeas))/1u)
let h0 = h[0]
meas ac f3 when h=h0-3 fall=1
let bw_mhz = f3/1e6
let gain_db = h0
print bw_mhz gain_db
op
print v(iout)
.endc
.end
