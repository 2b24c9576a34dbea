* SIAQ ix feedthrough at 100 kHz with iy at zero
.include benches/trim_codes.spice
.include benches/testbench.spice
.include cells/siaq_core.spice
.include cells/siaq_body.spice
.include cells/siaq_top.spice

xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top

.control
alter iix acmag = 1u
ac lin 1 100k 100k
let ft_db = db(mag(i(vmeas))/1u)
print ft_db
op
print v(iout)
.endc
.end
