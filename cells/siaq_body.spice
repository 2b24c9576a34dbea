* SIAQ with every loop break brought out as a pin pair
.subckt siaq_body VDD VSS IBIAS IX IY IOUT G0 G1 G2 G3 OS0 OS1 OS2 OS3 OS4 OS5
+ BRA1 BRB1 BRA2 BRB2 BRA3 BRB3 BRA4 BRB4 LOOP1 LOOP2 LOOP3 LOOP4 BSB1 BSB2 BSB3 BSB4
+ BOA BOB BDA BDB BPA BPB RLA RLB SVA SVB

Xbias VDD VSS IBIAS PBIAS VCP VCPO VCNO IX IY S1 S2
+ IF1 IF2 IF3 IF4 LOOP1 LOOP2 LOOP3 LOOP4 IGAIN UREF PB TAIL VCNS siaq_bias

Xsplit VDD VSS IX IY S1 S2 S3 S4 VCP VCNS siaq_splitter

Xcore VDD VSS S1 S2 S3 S4 LOOP1 LOOP2 LOOP3 LOOP4 IF1 IF2 IF3 IF4 PB VCB PBIAS
+ IOUT SUMP SUMN VCNO VCPO BRA1 BRB1 BRA2 BRB2 BRA3 BRB3 BRA4 BRB4 BSB1 BSB2 BSB3 BSB4
+ BOA BOB BDA BDB BPA BPB OFS IXR UREF TAIL RLA RLB SVA SVB siaq_core

Xgain VDD VSS IGAIN G0 G1 G2 G3 IXR VCB siaq_gain_dac
Xofs VDD VSS OFS OS0 OS1 OS2 OS3 OS4 OS5 SUMP SUMN siaq_offset_dac
.ends siaq_body
