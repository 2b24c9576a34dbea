* SIAQ core: four squarers and the output mirror, the drawn block
* Each squarer brings out two break points: the input loop (BRAk amplifier side, BRBk cascode gate)
* and the translinear loop (LOOPk, BSBk the loop sink gate). The output cascode boosters break
* at BOA/BOB, BDA/BDB and BPA/BPB, the gain servo's replica loop at RLA/RLB and its integrator
* at SVA/SVB. siaq_top joins every pair.
.subckt siaq_core VDD VSS IN1 IN2 IN3 IN4 LOOP1 LOOP2 LOOP3 LOOP4 IF1 IF2 IF3 IF4 PB VCB PBIAS
+ IOUT SUMP SUMN VCNO VCP BRA1 BRB1 BRA2 BRB2 BRA3 BRB3 BRA4 BRB4 BSB1 BSB2 BSB3 BSB4
+ BOA BOB BDA BDB BPA BPB OFS IXR UREF TAIL RLA RLB SVA SVB

* squarers 1 and 2 take +-(ix + iy), squarers 3 and 4 take +-(ix - iy)
Xsq1 VDD VSS IN1 SUMP LOOP1 IF1 PB VCB PBIAS BRA1 BRB1 BSB1 FV siaq_squarer
Xsq2 VDD VSS IN2 SUMP LOOP2 IF2 PB VCB PBIAS BRA2 BRB2 BSB2 FV siaq_squarer
Xsq3 VDD VSS IN3 SUMN LOOP3 IF3 PB VCB PBIAS BRA3 BRB3 BSB3 FV siaq_squarer
Xsq4 VDD VSS IN4 SUMN LOOP4 IF4 PB VCB PBIAS BRA4 BRB4 BSB4 FV siaq_squarer

* gain servo, sets PB for every IB and the shared flipped-follower reference FV
Xservo VDD VSS PB VCB PBIAS FV IXR UREF RLA RLB SVA SVB TAIL VCNO siaq_gain_servo

Xout VDD VSS SUMP SUMN IOUT VCNO PBIAS VCP BOA BOB BDA BDB BPA BPB OFS siaq_outmirror
.ends siaq_core
