* SIAQ top level: bias, splitter, core and trim DACs
.subckt siaq_top VDD VSS IBIAS IX IY IOUT G0 G1 G2 G3 OS0 OS1 OS2 OS3 OS4 OS5

Xbias VDD VSS IBIAS PBIAS VCP VCPO VCNO IX IY S1 S2
+ IF1 IF2 IF3 IF4 LOOP1 LOOP2 LOOP3 LOOP4 IGAIN IOFS siaq_bias

Xsplit VDD VSS IX IY S1 S2 S3 S4 VCP VCNO siaq_splitter

* break pairs joined here, opened by the loop bench
Xcore VDD VSS S1 S2 S3 S4 LOOP1 LOOP2 LOOP3 LOOP4 IF1 IF2 IF3 IF4 PB VCB PBIAS
+ IOUT SUMP SUMN VCPO VCNO VCP BR1 BR1 BR2 BR2 BR3 BR3 BR4 BR4 LOOP1 LOOP2 LOOP3 LOOP4
+ BO BO BD BD siaq_core

Xgain VDD VSS IGAIN G0 G1 G2 G3 PB VCB siaq_gain_dac
Xofs VDD VSS IOFS OS0 OS1 OS2 OS3 OS4 OS5 SUMP SUMN siaq_offset_dac
.ends siaq_top
