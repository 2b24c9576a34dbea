* SIAQ output mirror: IOUT = 2.5 (SUMP - SUMN), difference first, then the gain
.subckt siaq_outmirror VDD VSS SUMP SUMN IOUT VCPO VCNO PBIAS VCP BOA BOB BDA BDB

* SUMP diode, two lvt units at about 12 uA (gm/ID = 8, cascodes at 11), copied 1:1 into the
* nfet mirror (gm/ID = 16, cascodes at 19)
XPada SADa SUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPaca SUMP VCPO SADa VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPadb SADb SUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPacb SUMP VCPO SADb VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPaoa SAOa SUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPaqa NA VCPO SAOa VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPaob SAOb SUMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPaqb NA VCPO SAOb VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNada SNAa NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNaca NA VCNO SNAa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNadb SNAb NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNacb NA VCNO SNAb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* SUMP current sunk from the difference node
XNaoa SNBa NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNaqa DIF VCNO SNBa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNaob SNBb NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNaqb DIF VCNO SNBb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* SUMN diode, copied 1:1 into the difference node
XPbda SBDa SUMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPbca SUMN VCPO SBDa VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPbdb SBDb SUMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPbcb SUMN VCPO SBDb VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPboa SBOa SUMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPbqa DIF VCPO SBOa VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPbob SBOb SUMN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPbqb DIF VCPO SBOb VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* difference node: a standing current plus SUMN - SUMP, into a two-unit diode
* Only the difference reaches the output stacks, so they carry 10 to 45 uA and can be long.
XPsa SSa PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPska DIF VCP SSa VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsb SSb PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPskb DIF VCP SSb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsc SSc PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPskc DIF VCP SSc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsd SSd PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPskd DIF VCP SSd VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNdda SDD DIF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNdca DIF BDB SDD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNddb SDD DIF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNdcb DIF BDB SDD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* output, five diode units sunk (gm/ID = 13, cascodes at 17) and ten long pfet units sourced
* (gm/ID = 8, cascodes at 6.6), 2.5 times the standing current
* The pfet units are weakly inverted and their cascodes narrow, which splits the 0.42 V left
* at IOUT = 1.2 V and 1.62 V about evenly between the two.
XNod1 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNoc1 IOUT BOB SOD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNod2 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNoc2 IOUT BOB SOD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNod3 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNoc3 IOUT BOB SOD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNod4 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNoc4 IOUT BOB SOD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNod5 SOD DIF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNoc5 IOUT BOB SOD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPom1 SOM1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc1 IOUT VCP SOM1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom2 SOM2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc2 IOUT VCP SOM2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom3 SOM3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc3 IOUT VCP SOM3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom4 SOM4 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc4 IOUT VCP SOM4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom5 SOM5 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc5 IOUT VCP SOM5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom6 SOM6 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc6 IOUT VCP SOM6 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom7 SOM7 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc7 IOUT VCP SOM7 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom8 SOM8 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc8 IOUT VCP SOM8 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom9 SOM9 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc9 IOUT VCP SOM9 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPom10 SOM10 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPoc10 IOUT VCP SOM10 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain boost of the nfet cascodes, one common-source stage each (gm/ID = 27)
* Each loop is broken between the stage output (BOA, BDA) and the cascode gates (BOB, BDB).
* Weak inversion puts SOD and SDD near 0.35 V, low enough for IOUT = 0.5 V, and the two
* stages match, so the diode and the output units see the same VDS.
XNbo BOA SOD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPbo BOA PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbd BDA SDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPbd BDA PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends siaq_outmirror
