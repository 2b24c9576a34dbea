* SIAQ input splitter: (20 uA + ix) and (20 uA + iy), copied to the four squarer inputs
.subckt siaq_splitter VDD VSS IX IY S1 S2 S3 S4 VCP VCN

* input diodes, 20 uA from the bias array plus the input current
* 8/2 at 20 uA (gm/ID = 9) holds the pins at 0.65 V at tt. Low-voltage cascodes keep
* every copy at the diode VDS while the squarer inputs move. They run at 2.5 uA/um, the
* density of the bias array's cascode replica, so the copies sit at its 0.33 V.
XMxd DXD IX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMxdk IX VCN DXD VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMyd DYD IY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMydk IY VCN DYD VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nfet copies of 20 + ix and 20 + iy
XMxn2 DXN2 IX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMxn2k S2 VCN DXN2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMxn4 DXN4 IX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMxn4k S4 VCN DXN4 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMxnp DXNP IX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMxnpk GPX VCN DXNP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMyn2 DYN2 IY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMyn2k S2 VCN DYN2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMyn3 DYN3 IY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMyn3k S3 VCN DYN3 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMynp DYNP IY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMynpk GPY VCN DYNP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pfet_01v8 mirrors with low-voltage cascodes, 90/0.5 at 20 uA (gm/ID = 17)
* Short and wide for the least VSG, so the mirror input stays at 0.45 V or more at
* ss_cold, where its cascoded nfet feed needs 0.4 V. The lvt cascodes keep VCP well
* above ground at 1.62 V.
XPxm SXM GPX VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=1 ad=26.1 as=26.1 pd=180.6 ps=180.6
XPxc GPX VCP SXM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPxm1 SX1 GPX VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=1 ad=26.1 as=26.1 pd=180.6 ps=180.6
XPxc1 S1 VCP SX1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPxm3 SX3 GPX VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=1 ad=26.1 as=26.1 pd=180.6 ps=180.6
XPxc3 S3 VCP SX3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

XPym SYM GPY VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=1 ad=26.1 as=26.1 pd=180.6 ps=180.6
XPyc GPY VCP SYM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPym1 SY1 GPY VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=1 ad=26.1 as=26.1 pd=180.6 ps=180.6
XPyc1 S1 VCP SY1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPym4 SY4 GPY VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=1 ad=26.1 as=26.1 pd=180.6 ps=180.6
XPyc4 S4 VCP SY4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* wire loads, the copies run to four squarers
Cwgx GPX VSS 10f
Cwgy GPY VSS 10f
Cwix IX VSS 20f
Cwiy IY VSS 20f
.ends siaq_splitter
