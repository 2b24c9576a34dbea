* SIAQ testbench: supply, bias source, input sources, code pins and load

* supply, ramped from zero at the start of a transient
vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vidd vdd vddm dc 0

* bias, 10 uA from 10 Mohm || 200 fF to VDD
ibias vdd ibias dc 10u
rbias vdd ibias 10meg
cbias vdd ibias 200f

* inputs, Norton sources of 1 Mohm || 200 fF
* Each source current is defined at the typical pin level, so the return node is 0.65 V.
vsrc src 0 dc 0.65
iix src ix dc 0
rix src ix 1meg
cix src ix 200f
iiy src iy dc 0
riy src iy 1meg
ciy src iy 200f

* static codes, each pin at a rail and ramped with the supply
vg0 g0 0 dc {g0*vdd} pwl(0 0 5u {g0*vdd})
vg1 g1 0 dc {g1*vdd} pwl(0 0 5u {g1*vdd})
vg2 g2 0 dc {g2*vdd} pwl(0 0 5u {g2*vdd})
vg3 g3 0 dc {g3*vdd} pwl(0 0 5u {g3*vdd})
vos0 os0 0 dc {os0*vdd} pwl(0 0 5u {os0*vdd})
vos1 os1 0 dc {os1*vdd} pwl(0 0 5u {os1*vdd})
vos2 os2 0 dc {os2*vdd} pwl(0 0 5u {os2*vdd})
vos3 os3 0 dc {os3*vdd} pwl(0 0 5u {os3*vdd})
vos4 os4 0 dc {os4*vdd} pwl(0 0 5u {os4*vdd})
vos5 os5 0 dc {os5*vdd} pwl(0 0 5u {os5*vdd})

* load, 200 fF and a low-voltage nfet cascode mirror carrying 20 uA plus IOUT
* The cascode gate comes from a long diode at 2 uA, so it tracks the mirror VGS
* and holds the IOUT pin inside 0.5 to 1.2 V at every corner.
vmeas iout lin dc 0
cload iout 0 200f
ibl vdd lin dc 20u
xl1 ls lin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1c lin lc ls 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ls2 lin 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2c vdd lc ls2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibc vdd lc dc 2u
xlb lc lc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
