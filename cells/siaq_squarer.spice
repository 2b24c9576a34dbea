* SIAQ current squarer: regulated input and matched alternating translinear loop
.subckt siaq_squarer VDD VSS IN OUT LOOP IF PB VCB PBIAS BRA BRB BSB FV

* input amplifier
* Ma sets the input level at its VGS, equal to the splitter diodes at the same density (gm/ID = 9)
XMa BRA IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA load, L = 2 for a gain near 40 (gm/ID = 8)
XMpa BRA PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XCa BRA VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* input cascode, 5 to 28 uA (gm/ID = 21 at 17 uA)
XMcg LOOP BRB IN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* translinear loop, VGS1 + VGS2 = VGS3 + VGS4
* Five identical devices at 0.16 V overdrive at IB (gm/ID = 10), where the law study
* gives the flattest shape. L = 3 is the longest that keeps the pole at X near 70 MHz
* at u = -20 uA, and 29 um^2 leaves the output copy at 0.13 uA of sigma.
* M1 and M4 share S0, M2 and M3 share X, so body effect cancels within each side.
XM1 G1 G1 S0 VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=3 nf=1 ad=2.83 as=2.83 pd=20.1 ps=20.1
XM2 G2 G2 X VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=3 nf=1 ad=2.83 as=2.83 pd=20.1 ps=20.1
XM3 LOOP G1 X VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=3 nf=1 ad=2.83 as=2.83 pd=20.1 ps=20.1
XM4 IF G2 S0 VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=3 nf=1 ad=2.83 as=2.83 pd=20.1 ps=20.1
XM3o OUT G1 X VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=3 nf=1 ad=2.83 as=2.83 pd=20.1 ps=20.1

* Ib return, folded through nfets
* IF brings 33 uA, M4 takes Ib, and the rest is copied out of the input node, so that
* Ia - Ib = u at the loop node and the copy doubles as the cascode's standing current.
* Strong inversion (gm/ID = 7 at 17 uA) keeps IF high enough for M4 at 125 C. The fold
* is in the translinear loop's second path (X, G2, M4, IF, IN, LOOP), which is strongest
* when M4 carries most of the current (u = -20 uA, the fold at 7 uA). 1.5/1 has under a
* third of the gate load of 2.5/2, which gave the loop about 2.6 degrees more margin at ff,
* and a VGS 15 mV lower at 27 uA at ss_hot, where 1.25/1 sat 43 mV higher and left the
* IF sources 49 mV over VDsat. The price is 1.8 times the copy's sigma.
XNq IF IF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNqc IN IF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* loop sink behind a follower
* The follower drops LOOP by one VGS, so the loop node clears the input cascode while
* the lvt sink stays in weak inversion with a small VDsat at X (20 to 64 uA).
* Its gate BSB is the translinear loop's break point, tied to LOOP in siaq_top.
* The follower runs at 8 uA in weak inversion, which puts the pole at SG near 100 MHz.
XMsf VDD BSB SG VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=1 ad=46.4 as=46.4 pd=320.6 ps=320.6
XNsf SG SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNsb SB SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsb SB PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs X SG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
* dominant pole of the translinear loop, 7.4 pF at typical
* Sized together with the drawn core's wiring on LOOP (about 0.43 pF) for the loop margin
* at ff with the MIM low and the bandwidth at ss, 125 C with the MIM high.
XCla LOOP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XClb LOOP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XClc LOOP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCld LOOP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCle LOOP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* ground-side node, flipped voltage follower from the servo's FV reference
* Mf runs at 5 uA in weak inversion, Mfb sinks IB + Ib + 5 uA (22 to 42 uA).
XMf FD FV S0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfb S0 FD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XPf FD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* IB into M1 and M2, five servo units each, cascoded
* A unit is pfet_01v8 15/4 at 2.5 uA (gm/ID = 12), so each IB has 300 um^2 and 0.4 % of sigma.
* VCB holds the units near VDsat + 0.1 V, which leaves the cascode room at 1.62 V and 125 C.
* The cascodes are 16/0.5 because at 8/0.5 their VSG at ss_cold and the top of the servo's
* IB left the units only 41 mV above VDsat. The servo's replica and diode cascodes follow.
XMb1a C1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb1b C1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb1c C1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb1d C1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb1e C1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb1k G1 VCB C1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMb2a C2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb2b C2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb2c C2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb2d C2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb2e C2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb2k G2 VCB C2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends siaq_squarer
