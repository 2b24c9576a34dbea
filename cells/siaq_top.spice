* SIAQ top level, every loop closed
.subckt siaq_top VDD VSS IBIAS IX IY IOUT G0 G1 G2 G3 OS0 OS1 OS2 OS3 OS4 OS5

* break pairs joined, the loop bench opens them in siaq_body
Xbody VDD VSS IBIAS IX IY IOUT G0 G1 G2 G3 OS0 OS1 OS2 OS3 OS4 OS5
+ BR1 BR1 BR2 BR2 BR3 BR3 BR4 BR4 LOOP1 LOOP2 LOOP3 LOOP4 LOOP1 LOOP2 LOOP3 LOOP4
+ BO BO BD BD BP BP RL RL SV SV siaq_body
.ends siaq_top
