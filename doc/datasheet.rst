SIAQ datasheet
==============

SIAQ is a trimmed current-mode four-quadrant multiplier for the SKY130 kit
(sky130A). It delivers IOUT = ix iy / 10 uA for ix and iy from -10 to 10 uA,
from one supply of 1.62 to 1.98 V over -40 to 125 C. It forms the current
reference of a power-factor-correction loop, where ix is the rectified-line
current and iy the error-amplifier current.

All figures on this page come from schematic simulations with junction areas,
unless they say otherwise. The table of every specified row,
with the run that made it, is in the README. The rows that are missed stand in
signoff/pending and are not repeated here.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply, one ground
   * - IBIAS
     - input
     - about 0.65 V
     - 10 uA sunk, from a source of 10 Mohm in parallel with 200 fF to VDD
   * - IX, IY
     - input
     - 0.65 V at typical
     - -10 to 10 uA, positive into the pin, from 1 Mohm in parallel with 200 fF
   * - IOUT
     - output
     - 0.5 to 1.2 V
     - ix iy / 10 uA, positive out of the pin, into 200 fF and a cascode mirror
   * - G[3:0]
     - input
     - CMOS static
     - gain code, offset binary, 8 is the design centre
   * - OS[5:0]
     - input
     - CMOS static
     - offset code, OS[4:0] the magnitude, OS[5] = 1 negative

Each input source's current is defined at the pin's typical level, 0.65 V, and
its 1 Mohm in parallel with 200 fF is the source's own output impedance,
returned to that level. Every testbench does the same. The pins move with
process, temperature and input, as below (schematic, error_held grid), and
every 10 mV between the pin and the level at which the source current is
defined adds 10 nA to that input. At full scale of the other input that is
0.1 % of full scale at IOUT. A source defined at VSS loses about 0.65 uA on
each input, which no trim removes.

.. list-table:: Input pin level V_IN
   :header-rows: 1

   * - Corner
     - At zero input (V)
     - Over -10 to 10 uA (V)
   * - tt, 1.8 V, 27 C
     - 0.655
     - 0.615 to 0.682
   * - ss, 1.62 V, -40 C
     - 0.707
     - 0.671 to 0.731
   * - ss, 1.62 V, 125 C
     - 0.620
     - 0.571 to 0.654
   * - ff, 1.98 V, -40 C
     - 0.678
     - 0.644 to 0.701
   * - ff, 1.98 V, 125 C
     - 0.591
     - 0.544 to 0.624

Trim
----

.. list-table:: Trim ranges and steps
   :header-rows: 1

   * - Code
     - Bits
     - Range
     - Step
   * - G
     - 4, offset binary
     - I_x from 1.08 to 0.93 times its centre, as the squarer bias would move by -8 % to +7 %
     - 1 % of the centre, a higher code lowers the gain
   * - OS
     - 5 bits and a sign
     - -1.55 to +1.55 uA at IOUT
     - 50 nA at IOUT (20 nA at the mirror inputs, behind a gain of 2.5)

Trim is done once, at 1.8 V and 27 C:

1. Set OS = 0. For each gain code, measure IOUT at ix = 10 uA with iy = 10 uA and
   with iy = -10 uA, and take the gain as the difference over 20 uA. The
   difference cancels the offset. Keep the code whose gain is nearest 1.
2. With that gain code, set ix = iy = 0 and choose the offset code that brings
   IOUT nearest zero.

siaq/trim.py starts both searches from the nominal codes and walks by secant
to the pair of codes that straddles the target, and it measures every code when
the values it sees are not monotonic. The nominal codes at typical (G = 4,
OS = 33 on the extracted core) are written to benches/trim_codes.spice by
``make trim``.

The gain is set by a servo, which holds the squarers' bias current IB where a
replica squarer driven with a reference current u_ref shows an excess I_x, so
IOUT = 4 k ix iy I_x / u_ref^2 with k = 2.5. The gain code scales I_x.

Error after trim
----------------

.. figure:: figures/error_surface_tt.png

   Error after trim over the 21 by 21 grid at tt, 1.8 V and 27 C, from the
   schematic of the present design (codes G = 5, OS = 33), written by
   ``scripts/demo.py --figure``. The largest error there is 0.35 % of the
   10 uA full scale. The extracted core reads 0.61 % (error_typ of ``make
   trim``, codes G = 4, OS = 33), of which 0.28 % is left after a bilinear
   fit. On the schematic the error is a gain residue along the diagonals,
   within half of the 1 % gain step, with a small bow at full input.

Operating notes
---------------

* IBIAS sets every current in the macro. A change of IBIAS scales IB and the
  standing currents together, so the gain follows it and must be trimmed with
  the application's own IBIAS.
* The codes are static pins. The time IOUT takes to follow a code change has
  not been simulated.
* The output compliance is 0.5 to 1.2 V. The output impedance is held to its
  row over that range only, and it is lowest at 1.2 V.
