* SIAQ gain servo: replica squarer at a fifth of the current, integrator setting IB
.subckt siaq_gain_servo VDD VSS PB VCB PBIAS FV IXR UREF RLA RLB SVA SVB TAIL VCNO

* IB reference diode, four squarer IB units under the same cascode
* The bias array sinks a 6 uA floor from PB and the servo adds 0 to 8 uA, so every
* IB (1.25 times this diode) stays within 7.5 to 17.5 uA and the servo can not latch at zero.
XPda PD PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPdb PD PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPdc PD PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPdd PD PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPdk PB VCB PD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.5 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18

* flipped-follower reference, shared by the four squarers and the replica
* S0 copies the drain of a self-cascode, a triode bottom device under a copy of Mf,
* so it follows the VDsat that the loop sinks need at X.
XMrt FV FV FR VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrb FR FV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPr FV PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica loop, a fifth of the squarer current at the same inversion level
* W/L is a fifth of the squarer's, lengthened for matching area.
* M4r's drain SVA is the integrator node. The replica's IB goes into M1r and M2r, and
* IB + u_ref/2 + I_x/2 into M3r is held by the X loop, so SVA integrates
* IB + I_x/2 - u_ref/2 - Ib, which is zero when Ia + Ib - 2 IB = I_x.
XM1r RG1 RG1 RS0 VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=15 nf=1 ad=2.827 as=2.827 pd=20.08 ps=20.08
XM2r RG2 RG2 RX VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=15 nf=1 ad=2.827 as=2.827 pd=20.08 ps=20.08
XM3r RLA RG1 RX VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=15 nf=1 ad=2.827 as=2.827 pd=20.08 ps=20.08
XM4r SVA RG2 RS0 VSS sky130_fd_pr__nfet_01v8_lvt w=9.75 l=15 nf=1 ad=2.827 as=2.827 pd=20.08 ps=20.08

* replica IB, one squarer unit each into M1r, M2r, RLA and SVA
XPb1 RC1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPb1k RG1 VCB RC1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XPb2 RC2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPb2k RG2 VCB RC2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XPba RCa PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPbak RLA VCB RCa VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XPbb RCb PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPbbk SVA VCB RCb VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* I_x / 2 into RLA and SVA, a 25th each of the gain DAC's I_G (10 uA at code 8)
* Diode and copies sit under cascodes from VCB, so that all of them see the same VSD
* whatever RLA and SVA do over the corners. A cascoded lvt diode has only about one
* VT to share between its two VDsat at ff_hot. The narrow units (3/16) raise its VSG,
* and the wide, L = 1 cascode keeps its own VDsat near 90 mV while its longer channel
* holds CX up, which leaves both over 60 mV at every code.
XPx1 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx2 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx3 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx4 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx5 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx6 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx7 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx8 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx9 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx10 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx11 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx12 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx13 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx14 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx15 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx16 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx17 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx18 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx19 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx20 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx21 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx22 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx23 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx24 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPx25 CX IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPxk IXR VCB CX VDD sky130_fd_pr__pfet_01v8_lvt w=210 l=1 nf=1 ad=60.9 as=60.9 pd=420.58 ps=420.58
XPxa CXA IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPxak RLA VCB CXA VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=1 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
XPxb CXB IXR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=16 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPxbk SVA VCB CXB VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=1 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38

* u_ref / 2, one bias unit divided by five identical sinks
* Every replica current is then an exact ratio of the bias unit, since the gain goes
* with I_x / u_ref^2 and a separate geometry would drift by a percent over the corners.
* Diode and copies are cascoded from the bias array's VCNO, so they share one VDS.
XNua DU UREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNub DU UREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNuc DU UREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNud DU UREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNue DU UREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNuk UREF VCNO DU VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNucb DUB UREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNucbk SVA VCNO DUB VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNuca DUA UREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNucak UD VCNO DUA VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* turned around into RLA, cascoded from VCB like the IB units
* lvt at the I_G diode's density and cascode density. With pfet_01v8 UD fell to
* 0.35 V at ss_cold and put Nucak in triode.
XPud CUD UD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=16 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPudk UD VCB CUD VDD sky130_fd_pr__pfet_01v8_lvt w=42 l=1 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
XPua CUA UD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=16 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPuak RLA VCB CUA VDD sky130_fd_pr__pfet_01v8_lvt w=42 l=1 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58

* replica loop sink behind a follower, as in the squarer
* The sink is a fifth of the squarer's and the follower runs at a third of its current.
* RLB is the follower gate, joined to RLA in siaq_top.
XMsfr VDD RLB RSG VSS sky130_fd_pr__nfet_01v8_lvt w=53 l=0.5 nf=1 ad=15.37 as=15.37 pd=106.6 ps=106.6
XNsfr RSG RSB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsbr RSB RSB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsbr RSB PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsr RX RSG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dominant pole of the replica loop, 9 pF
XCra RLA VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCrb RLA VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCrc RLA VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCrd RLA VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCre RLA VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
XCrf RLA VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* replica ground-side node, flipped follower at the squarers' density
XMfr RFD FV RS0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfbr RS0 RFD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPfr RFD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator, 0.75 pF at SVA
* Small, because near the top of the servo range the replica error is only about 0.2 uA,
* and the integrator must slew from the rail within a few microseconds of power-up.
XCi SVA VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4

* servo part of IB, a 2 uA tail steered against the replica's G1
* SVB is the steering gate, joined to SVA in siaq_top. A high SVA means too much IB,
* so it takes the tail away from the diode SD, whose current is copied four times into PB.
XNsl SD RG1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsr VDD SVB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsd SD SD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPsc ND SD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNnd ND ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNnca PB ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNncb PB ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNncc PB ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNncd PB ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends siaq_gain_servo
