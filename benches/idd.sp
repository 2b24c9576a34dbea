* SIAQ supply current over the input range
.include benches/trim_codes.spice
.include benches/testbench.spice
.include cells/siaq_core.spice
.include cells/siaq_body.spice
.include cells/siaq_top.spice

xdut vddm 0 ibias ix iy iout g0 g1 g2 g3 os0 os1 os2 os3 os4 os5 siaq_top

.control
* both inputs through both ends of their range after the supply has settled
alter @iix[pwl] = [ 0 0 15u 0 17u 10u 22u 10u 24u -10u 29u -10u 31u 0 50u 0 ]
alter @iiy[pwl] = [ 0 0 15u 0 17u 10u 36u 10u 38u -10u 43u -10u 45u 0 50u 0 ]
tran 20n 50u
meas tran idd_peak max i(vidd) from=14u to=50u
meas tran idd_idle avg i(vidd) from=13u to=15u
meas tran vout_min_v min v(iout) from=14u to=50u
meas tran vout_max_v max v(iout) from=14u to=50u
let idd_ma = 1000*idd_peak
let idd_zero_ma = 1000*idd_idle
print idd_ma idd_zero_ma vout_min_v vout_max_v
.endc
.end
