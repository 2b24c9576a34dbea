* SIAQ core alone: squarer input impedance with bench bias currents

vdd vdd 0 dc {vdd}

* bias diodes at the bias array's densities, fed by bench currents
ipbias pbias 0 dc 10u
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
ipb pb 0 dc 12.5u
xpba pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivcp vcp 0 dc 10u
xvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivcpo vcpo 0 dc 10u
xvcpo vcpo vcpo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivcno vdd vcno dc 10u
xvcno vcno vcno 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* standing currents, 30 uA out of each input and into each loop node
iin1 in1 0 dc 30u
iin2 in2 0 dc 30u
iin3 in3 0 dc 30u
iin4 in4 0 dc 30u
iloop1 vdd loop1 dc 30u
iloop2 vdd loop2 dc 30u
iloop3 vdd loop3 dc 30u
iloop4 vdd loop4 dc 30u

* output held at the middle of its compliance range
vout iout 0 dc 0.85

* break pairs joined as in siaq_top
xcore vdd 0 in1 in2 in3 in4 loop1 loop2 loop3 loop4 pb pbias
+ iout sump sumn vcpo vcno vcp br1 br1 br2 br2 br3 br3 br4 br4 loop1 loop2 loop3 loop4
+ bo bo bd bd siaq_core

iac1 0 in1 dc 0 ac 0
iac2 0 in2 dc 0 ac 0
iac3 0 in3 dc 0 ac 0
iac4 0 in4 dc 0 ac 0

* every squarer at u = -20, 0 and +20 uA, its sink then at 50, 30 and 10 uA
.control
setplot const
let zmax = 0
foreach sink 50u 30u 10u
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
