* SIAQ bias array: offsets, complements, standing currents and cascode biases from IBIAS
.subckt siaq_bias VDD VSS IBIAS PBIAS VCP VCPO VCNO I20X I20Y I40N I40P
+ IF1 IF2 IF3 IF4 ISP1 ISP2 ISP3 ISP4 IGAIN IOFS

* IBIAS diode and its copies, nfet_01v8_lvt 4/2 at 10 uA (gm/ID = 9)
XNr IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNp1 PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNp2 PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNh1 PH IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNh2 PH IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNv1 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNv2 VCPO IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt pfet reference for the blocks' own loads, 16/2 at 10 uA (gm/ID = 8)
* A plain diode, so it stays saturated at ff_hot where VSG is near 0.3 V.
XPr1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPr2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pfet_01v8 reference of the matched sources, 60/4 at 10 uA (gm/ID = 12, 10 at ff_hot)
* 240 um^2 holds a unit to about 0.45 % (A_VT of a pair 8.3 mV um).
XPh1 PH PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPh2 PH PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* pfet cascode biases, a cascode replica above 35 kohm at 10 uA
* Every cascoded pfet unit then sits at VSD = 0.35 V at every corner, VDsat + 0.1 V or more.
XRp VDD RP VSS sky130_fd_pr__res_high_po_0p35 l=34
XPvc VCP VCP RP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRpo VDD RPO VSS sky130_fd_pr__res_high_po_0p35 l=34
XPvco VCPO VCPO RPO VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nfet cascode bias, a cascode replica above 33 kohm at 10 uA, so every unit sits at 0.33 V
* The splitter copies carry up to 30 uA at 2.5 uA/um and need 0.25 V of VDsat at ff_hot.
XPv3 CV3 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPv3k VCNO VCP CV3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNvc VCNO VCNO RN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRn RN VSS VSS sky130_fd_pr__res_high_po_0p35 l=32

* nfet_01v8 reference of the sinks, a low-voltage cascode diode fed by pfet units
* 16/4 at 10 uA (gm/ID = 13, 11 at ff_hot), 64 um^2 for about 0.55 % a unit (A_VT of a pair 5.0 mV um).
* Two units on each side, since the complement at squarer 1 takes this error whole.
XPna CNA PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPnak NB2 VCP CNA VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPnb CNB PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPnbk NB2 VCP CNB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNba DBA NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNbak NB2 VCNO DBA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNbb DBB NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNbbk NB2 VCNO DBB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold sources of the squarers' Ib return, 3 units each, cascoded
* Each must match its squarer's loop-node source, because their difference adds to u.
XPf1a CF1A PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf1ak IF1 VCP CF1A VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf1b CF1B PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf1bk IF1 VCP CF1B VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf1c CF1C PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf1ck IF1 VCP CF1C VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf2a CF2A PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf2ak IF2 VCP CF2A VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf2b CF2B PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf2bk IF2 VCP CF2B VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf2c CF2C PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf2ck IF2 VCP CF2C VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf3a CF3A PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf3ak IF3 VCP CF3A VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf3b CF3B PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf3bk IF3 VCP CF3B VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf3c CF3C PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf3ck IF3 VCP CF3C VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf4a CF4A PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf4ak IF4 VCP CF4A VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf4b CF4B PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf4bk IF4 VCP CF4B VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPf4c CF4C PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPf4ck IF4 VCP CF4C VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 40 uA complement sink at squarer 1, 4 units
XNc1a DC1A NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNc1ak I40N VCNO DC1A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNc1b DC1B NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNc1bk I40N VCNO DC1B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNc1c DC1C NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNc1ck I40N VCNO DC1C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNc1d DC1D NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNc1dk I40N VCNO DC1D VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* standing-current sources at the squarer loop nodes, 3 units each
* Left uncascoded, so that their output conductance gives each squarer's loop node a
* positive resistance, and they stay saturated with the loop node at 1.2 V and 1.62 V.
XPs1a ISP1 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs1b ISP1 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs1c ISP1 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs2a ISP2 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs2b ISP2 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs2c ISP2 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs3a ISP3 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs3b ISP3 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs3c ISP3 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs4a ISP4 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs4b ISP4 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPs4c ISP4 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* input offsets, 2 units a pin
XPx1 CX1 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPx1k I20X VCP CX1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPx2 CX2 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPx2k I20X VCP CX2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPy1 CY1 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPy1k I20Y VCP CY1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPy2 CY2 PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPy2k I20Y VCP CY2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 40 uA complement source at squarer 2, 4 units
XPc2a CC2A PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPc2ak I40P VCP CC2A VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPc2b CC2B PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPc2bk I40P VCP CC2B VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPc2c CC2C PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPc2ck I40P VCP CC2C VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPc2d CC2D PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPc2dk I40P VCP CC2D VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gain DAC reference, 10 uA
XPg CG PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPgk IGAIN VCP CG VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends siaq_bias
