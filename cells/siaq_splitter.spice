* SIAQ input splitter: (20 uA + ix) and (20 uA + iy), copied to the four squarer inputs
.subckt siaq_splitter VDD VSS IX IY S1 S2 S3 S4 VCP VCN

* input diodes, 20 uA from the bias array plus the input current, two units each
* A unit is nfet_01v8 10/1.1 at 10 uA. It holds the pins at 0.656 V at tt, where an lvt
* diode at that level would need 0.2 to 0.25 V of VDsat. The seven gates on each pin are
* kept small because at iy = -10 uA the diode carries 10 uA, and with 12/1.65 units the
* pin's pole cost 1 MHz of bandwidth at ss_hot. At 8/1.1 the pin sat 16 mV higher.
* VCN puts every bottom device above VDsat, so every copy keeps 50 mV of margin with
* the squarer inputs down to 0.36 V (cold) to 0.45 V (hot).
* Every ratio below is made of whole units, each with its own cascode, because
* the kit's models are binned by width: a 12 um feed against a 24 um copy was 0.6 % low.
XMxda DXDA IX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMxdak IX VCN DXDA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMxdb DXDB IX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMxdbk IX VCN DXDB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMyda DYDA IY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMydak IY VCN DYDA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMydb DYDB IY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMydbk IY VCN DYDB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nfet copies of 20 + ix and 20 + iy
XMxn2a DXN2A IX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMxn2ak S2 VCN DXN2A VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMxn2b DXN2B IX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMxn2bk S2 VCN DXN2B VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMxn4a DXN4A IX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMxn4ak S4 VCN DXN4A VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMxn4b DXN4B IX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMxn4bk S4 VCN DXN4B VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMyn2a DYN2A IY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMyn2ak S2 VCN DYN2A VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMyn2b DYN2B IY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMyn2bk S2 VCN DYN2B VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMyn3a DYN3A IY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMyn3ak S3 VCN DYN3A VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMyn3b DYN3B IY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMyn3bk S3 VCN DYN3B VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* one-unit feeds of the pfet mirrors
* Their error moves both pfet copies of one input alike, and so cancels between the
* squarer pairs, which lets the mirrors run their inputs at half the current.
XMxnpa DXNPA IX VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMxnpak GPX VCN DXNPA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMynpa DYNPA IY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMynpak GPY VCN DYNPA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pfet_01v8 mirrors, one unit in, two units out each
* A unit is 28/0.7 at 10 uA (gm/ID = 15), the least VSG that still leaves GPX 0.4 V above
* ground at ss_cold for the nfet feed. Shorter 20/0.5 units gave 0.2 MHz more bandwidth at
* iy = -10 uA but copied 20 uA less exactly: ix feedthrough at ff_hot 1.4 dB higher.
XPxma SXMA GPX VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPxmak GPX VCP SXMA VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPxm1a SX1A GPX VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPxm1ak S1 VCP SX1A VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPxm1b SX1B GPX VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPxm1bk S1 VCP SX1B VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPxm3a SX3A GPX VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPxm3ak S3 VCP SX3A VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPxm3b SX3B GPX VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPxm3bk S3 VCP SX3B VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

XPyma SYMA GPY VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPymak GPY VCP SYMA VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPym1a SY1A GPY VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPym1ak S1 VCP SY1A VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPym1b SY1B GPY VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPym1bk S1 VCP SY1B VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPym4a SY4A GPY VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPym4ak S4 VCP SY4A VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPym4b SY4B GPY VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPym4bk S4 VCP SY4B VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire loads, the copies run to four squarers
Cwgx GPX VSS 10f
Cwgy GPY VSS 10f
Cwix IX VSS 20f
Cwiy IY VSS 20f
.ends siaq_splitter
