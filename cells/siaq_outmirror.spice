* SIAQ output mirror: IOUT = 2.5 (SUMP - SUMN), difference first, then the gain
.subckt siaq_outmirror VDD VSS SUMP SUMN IOUT VCNO PBIAS VCP BOA BOB BDA BDB BPA BPB OFS

* local reference, 1.4 uA into five nfet units
* Every other current of the block is a copy of NR, so it tracks PBIAS.
XPr CR PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPrk NR VCP CR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNr1 NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNr2 NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNr3 NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNr4 NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNr5 NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fold gate, a pfet_01v8 unit at 2.7 uA (gm/ID = 8 to 11, VDsat 0.15 to 0.2 V)
XNd1 PD NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd2 PD NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd3 PD NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd4 PD NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd5 PD NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* fold sources, 14 units of 128 um^2 into each sum node, cascoded on VCP
* They carry no signal, so their area buys matching only. 39 uA covers the pair sum at
* full scale with the gain code at 15 by about 4 uA. With 13 units the fast corner's
* top gain step grew to 1.38 %, as the SUMN fold starved at (10, -10).
XPp1 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp2 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp3 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp4 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp5 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp6 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp7 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp8 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp9 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp10 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp11 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp12 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp13 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPp14 CP PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPpk SUMP VCP CP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPn1 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn2 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn3 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn4 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn5 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn6 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn7 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn8 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn9 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn10 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn11 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn12 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn13 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPn14 CN PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPnk SUMN VCP CN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* common-gate devices, gate on PD
* The fold unit's VSG less theirs puts the sum nodes 0.6 to 0.8 V below VDD, which
* leaves each fold cascode 0.25 V or more and needs no bias branch of its own.
XPgp DIF PD SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XPgn F PD SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* fold diode and its copy, the SUMN excess subtracted at DIF (3 to 9 uA)
* DIF falls to 0.5 V at 125 C when the difference diode carries little current. The
* cascodes are therefore wide nfet_01v8 rather than lvt, whose higher threshold puts FS
* and FC lower on the shared VCNO and whose lower VDsat leaves XNck room under DIF.
XNf1 FS F VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNf2 FS F VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNfk F VCNO FS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNc1 FC F VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNc2 FC F VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNck DIF VCNO FC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* weak-inversion pfet units, 60/4 at 4.2 uA, the density of XPw (VDsat 0.08 to 0.11 V)
* VCW comes from a strongly inverted lvt diode, so each unit keeps VSD near 0.17 to
* 0.25 V and its cascode the rest of the 0.42 V left at IOUT = 1.2 V and VDD = 1.62 V.
XPw CW PW VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPwk PW VCW CW VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
XNw1 PW NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNw2 PW NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNw3 PW NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPv VCW VCW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNv VCW NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* standing current, 2 units into SUMP, 8.4 uA
* The difference diode carries this less IOUT / 2.5, so it keeps about 4 uA at full-scale
* positive output, where 5.6 uA left it 1.4 uA at ss_hot and the bandwidth at 7 MHz.
XPs1 CS PW VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPs2 CS PW VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPsk SUMP VCW CS VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* output source, 5 units, 2.5 times the standing current
XPo1 CO PW VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPo2 CO PW VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPo3 CO PW VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPo4 CO PW VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPo5 CO PW VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XPok IOUT BPB CO VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* difference diode, 2 units, and its 2.5x copy at IOUT (4 to 13 uA in the diode)
* Short 2.4/1.2 units keep the seven gates on DIF small for the pole at low current, and
* W/L = 2 keeps DIF low enough for XPgp at ff, 125 C and 1.62 V, where 1.8/1.2 left it
* 31 mV over VDsat. L = 1.2 and the wide output cascode still hold 20 Mohm at IOUT = 0.5 V
* at ss_cold, where units of 1.5/1 under a 20 um cascode gave 14 Mohm.
XNe1 SDD DIF VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNe2 SDD DIF VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNek DIF BDB SDD VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNo1 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNo2 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNo3 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNo4 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNo5 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1.2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNok IOUT BOB SOD VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* nfet cascode boosters, one common-source stage each at 0.16 uA
* The stage's VGS sets SDD and SOD. At 6/1 it is 0.27 V at ff_hot, 80 mV above the
* units' VDsat at full current, but 0.46 V at ss_cold, where the output cascode then
* sits at its knee with IOUT at 0.5 V. A 20/1 stage left 26 mV at ff_hot.
* The stages match, so SDD and SOD sit at the same VDS. Each loop breaks between the
* stage output (BOA, BDA) and the cascode gate (BOB, BDB). Without the capacitors the
* diode's loop oscillates, since DIF and SDD add two poles near 50 MHz.
XNbo BOA SOD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPbo BOA PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbd BDA SDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPbd BDA PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCbo BOA VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCbd BDA VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pfet cascode booster, holds CO at CS
* Source followers bring both nodes down to where an nfet pair can compare them.
* The loop breaks between the pair output BPA and the output cascode gate BPB.
XNla VDD CO LA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsa LA NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNlb VDD CS LB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsb LB NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNpa BPA LA TP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNpb MP LB TP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNpt TP NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPma MP MP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPmb BPA MP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCbp BPA VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* offset DAC reference, one NR unit
* Left uncascoded, since OFS sits only 0.4 V above VSS at ss_cold.
XNq OFS NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends siaq_outmirror
