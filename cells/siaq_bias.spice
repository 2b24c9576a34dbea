* SIAQ bias array: offsets, complements, standing currents and cascode biases from IBIAS
.subckt siaq_bias VDD VSS IBIAS PBIAS VCP VCPO VCNO I20X I20Y I40N I40P
+ IF1 IF2 IF3 IF4 ISP1 ISP2 ISP3 ISP4 IGAIN UREF IFLOOR ITAIL VCNS

* IBIAS diode and its copies, nfet_01v8_lvt 4/2 at 10 uA (gm/ID = 9)
XNr IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNp PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNh PH IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNv1 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNv2 VCPO IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt pfet reference for the blocks' own loads, 16/2 at 10 uA (gm/ID = 8)
* A plain diode, so it stays saturated at ff_hot where VSG is near 0.3 V.
* One unit is enough, since its gates carry only load currents. The capacitor holds
* it against the input amplifiers' swing.
XPr PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCpbias PBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pfet_01v8 reference of the matched sources, 60/4 at 10 uA (gm/ID = 12, 10 at ff_hot)
* Its own error is common to every standing current, so it cancels in the offsets
* and leaves a gain error that the trim takes out.
XPh PH PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* pfet cascode bias, a cascode replica at 5 uA above 51 kohm
* The lvt diode runs at the cascodes' density, so every cascoded pfet unit sits at
* VSD = 0.26 V, its VDsat plus 0.1 to 0.13 V over the corners, which leaves its
* cascode room at the squarers' fold nodes near 1.0 V at ss_hot.
XRp VDD RP VSS sky130_fd_pr__res_high_po_0p35 l=50
XPvc VCP VCP RP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output mirror's pfet cascode biases, the same replica at 10 uA above 35 kohm (0.35 V)
* The output mirror's shape depends on this level, so its devices are left as they were.
XRpo VDD RPO VSS sky130_fd_pr__res_high_po_0p35 l=34
XPvco VCPO VCPO RPO VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output mirror's nfet cascode bias, a cascode replica at 5 uA above 65 kohm (0.33 V)
XPv3 CV3 PH VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XPv3k VCNO VCP CV3 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNvc VCNO VCNO RN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRn RN VSS VSS sky130_fd_pr__res_high_po_0p35 l=64

* nfet cascode bias of the splitter and the complement sink, a self-biased replica at 5 uA
* The lvt diode runs at the cascodes' density (0.5 uA/um, L = 1), and the nfet_01v8
* below it takes its drain voltage from the same gate, so the bottom devices sit at the
* VGS difference of the two types, 0.09 to 0.13 V above VDsat over the corners and the input range. A
* resistor does not track, and at ff_hot it left the splitter copies 59 mV above VDsat.
XPv4 CV4 PH VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XPv4k VCNS VCP CV4 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNvs VCNS VCNS RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNvb RS VCNS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias decoupling
* The signal currents of the splitter's cascodes couple into VCP and VCNS through
* their gates, and the replicas alone hold these nodes only at about 0.1 mS.
XCvcp VCP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvcns VCNS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* nfet_01v8 reference of the complement sink, a low-voltage cascode diode fed by one unit
* 96/6 at 10 uA (gm/ID = 16), 576 um^2 for about 0.24 % a unit (A_VT of a pair 5.0 mV um).
* The complement at squarer 1 takes this error whole.
XPna CNA PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPnak NB2 VCP CNA VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNba DBA NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=6 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XNbak NB2 VCNS DBA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fold sources of the squarers' Ib return, 3 units each, cascoded
* Each must match its squarer's loop-node source, because their difference adds to u.
* A unit is 1.1 bias units (33 uA a squarer), because the servo raises IB to 14.4 uA at
* ss_cold and the input cascode must keep about 5 uA at u = +20 uA for its impedance.
XPf1a CF1A PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf1ak IF1 VCP CF1A VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf1b CF1B PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf1bk IF1 VCP CF1B VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf1c CF1C PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf1ck IF1 VCP CF1C VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf2a CF2A PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf2ak IF2 VCP CF2A VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf2b CF2B PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf2bk IF2 VCP CF2B VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf2c CF2C PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf2ck IF2 VCP CF2C VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf3a CF3A PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf3ak IF3 VCP CF3A VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf3b CF3B PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf3bk IF3 VCP CF3B VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf3c CF3C PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf3ck IF3 VCP CF3C VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf4a CF4A PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf4ak IF4 VCP CF4A VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf4b CF4B PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf4bk IF4 VCP CF4B VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPf4c CF4C PH VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=4 nf=1 ad=19.14 as=19.14 pd=132.6 ps=132.6
XPf4ck IF4 VCP CF4C VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* 40 uA complement sink at squarer 1, 4 units
XNc1a DC1A NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=6 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XNc1ak I40N VCNS DC1A VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNc1b DC1B NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=6 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XNc1bk I40N VCNS DC1B VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNc1c DC1C NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=6 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XNc1ck I40N VCNS DC1C VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNc1d DC1D NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=6 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XNc1dk I40N VCNS DC1D VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* standing-current sources at the squarer loop nodes, 3 units each
* Left uncascoded, so that their output conductance gives each squarer's loop node a
* positive resistance, and they stay saturated with the loop node at 1.2 V and 1.62 V.
* They are L = 2 because at L = 4 the servo's IB of 14 uA turned the loop gain around at
* u = -20 uA. W = 29.15 matches them to the 66/4 fold units at tt.
XPs1a ISP1 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs1b ISP1 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs1c ISP1 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs2a ISP2 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs2b ISP2 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs2c ISP2 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs3a ISP3 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs3b ISP3 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs3c ISP3 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs4a ISP4 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs4b ISP4 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88
XPs4c ISP4 PH VDD VDD sky130_fd_pr__pfet_01v8 w=29.15 l=2 nf=1 ad=8.454 as=8.454 pd=58.88 ps=58.88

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

* gain servo references
* u_ref / 2 of the fifth-current replica, one unit that the servo divides by five
XPu CU PH VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XPuk UREF VCP CU VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IB floor, 6 uA into the servo's PB diode, and the 2 uA tail of its steering pair, as
* widths of the complement-sink unit at its length
* Both are left uncascoded, because PB falls to 0.37 V at ss_cold. Their drain error
* only moves the servo's operating point.
XNfl IFLOOR NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=57.6 l=6 nf=1 ad=16.7 as=16.7 pd=116.8 ps=116.8
XNtl ITAIL NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=6 nf=1 ad=5.57 as=5.57 pd=39.6 ps=39.6
.ends siaq_bias
