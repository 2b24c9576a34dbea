* SIAQ current squarer: regulated input and alternating translinear loop
.subckt siaq_squarer VDD VSS IN OUT LOOP PB PBIAS BRA BRB BSB

* input amplifier, common source on the input node
* Ma sets the input level at its VGS, equal to the splitter diodes at the same density (gm/ID = 9)
XMa BRA IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA load, L=2 for gain near 40 (gm/ID = 8)
XMpa BRA PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* dominant pole of the input loop
XCa BRA VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cascode between input and loop node, carries 10 to 50 uA (gm/ID = 21 at 30 uA)
XMcg LOOP BRB IN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* translinear loop, VGS1 + VGS2 = VGS3 + VGS4
* M1 runs near 0.65 V overdrive (gm/ID = 2.7) and M2 near threshold (gm/ID = 20),
* so X clears the X sink at full input
XM1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* M2 only adds a constant to the loop, but must stay out of weak inversion,
* because its body effect has to cancel that of M3 while X moves
XM2 G2 G2 X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* M3, M3o and M4 match, about 0.35 V overdrive at IB = 12.5 uA (gm/ID = 5, inversion coefficient above 12)
XM3 LOOP G1 X VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=2 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM3o OUT G1 X VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=2 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM4 P4 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=2 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* Ib returned to the loop node, so Ia - Ib = u there (gm/ID = 6)
XMp4 P4 P4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp4c LOOP P4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop sink, regular VT so the loop node sits above the input node (gm/ID = 7.6 at zero input)
* Its gate BSB is the translinear loop break point, tied to LOOP in siaq_top.
XMs X BSB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA more through Ms, so LOOP stays clear of IN when Ia is small and the corner is hot
XMx X PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.6 ps=64.6
* dominant pole of the translinear loop
XCl LOOP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* IB1 and IB2, two gain-DAC units each (gm/ID = 6)
XMb1a G1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1b G1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2a G2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2b G2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends siaq_squarer
