* SIAQ core alone: squarer input impedance with bench bias currents

vdd vdd 0 dc {vdd}

* bias diodes at the bias array's densities, fed by bench currents
ipbias pbias 0 dc 10u
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
ivcp vcp 0 dc 10u
rvcp vdd vcpr 35k
xvcp vcp vcp vcpr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
ivcb vcb 0 dc 1u
xvcb vcb vcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ivcno vdd vcno dc 5u
xvcno vcno vcno vcnr 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rvcno vcnr 0 65k

* gain servo references: IB floor and tail sunk, u_ref unit sourced, I_G at code 8 sunk
ifloor pb 0 dc 6u
itail tail 0 dc 2u
iuref vdd uref dc 10u
iixr ixr 0 dc 10u
* offset DAC reference sink, held where the DAC's diode would hold it
vofs ofs 0 dc 0.7

* the squarers' standing currents, 33 uA into each fold and loop node
if1 vdd if1 dc 33u
if2 vdd if2 dc 33u
if3 vdd if3 dc 33u
if4 vdd if4 dc 33u
iloop1 vdd loop1 dc 33u
iloop2 vdd loop2 dc 33u
iloop3 vdd loop3 dc 33u
iloop4 vdd loop4 dc 33u

* inputs, u sunk from each
iin1 in1 0 dc 0
iin2 in2 0 dc 0
iin3 in3 0 dc 0
iin4 in4 0 dc 0

* output held at the middle of its compliance range
vout iout 0 dc 0.85

* break pairs joined as in siaq_top
xcore vdd 0 in1 in2 in3 in4 loop1 loop2 loop3 loop4 if1 if2 if3 if4 pb vcb pbias
+ iout sump sumn vcno vcp br1 br1 br2 br2 br3 br3 br4 br4 loop1 loop2 loop3 loop4
+ bo bo bd bd bp bp ofs ixr uref tail rl rl sv sv siaq_core

iac1 0 in1 dc 0 ac 0
iac2 0 in2 dc 0 ac 0
iac3 0 in3 dc 0 ac 0
iac4 0 in4 dc 0 ac 0

* every squarer at u = -20, 0 and +20 uA
.control
setplot const
let zmax = 0
foreach sink -20u 0 20u
  alter iin1 dc = $sink
  alter iin2 dc = $sink
  alter iin3 dc = $sink
  alter iin4 dc = $sink
  foreach k 1 2 3 4
    alter iac1 acmag = 0
    alter iac2 acmag = 0
    alter iac3 acmag = 0
    alter iac4 acmag = 0
    alter iac$k acmag = 1
    ac dec 10 1 1meg
    let z = vecmax(mag(v(in$k)))
    if z > const.zmax
      let const.zmax = z
    end
  end
end
let zin_ohm = const.zmax
print zin_ohm
.endc
.end
