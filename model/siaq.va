// SIAQ behavioural model at its nominal trim codes
//
// IOUT = IFS (gain fx fy + c0 + ex + ey), with x = ix/IFS, y = iy/IFS the currents
// that flow into the input pins, each input bent by its own cubic before the
// product (fx, fy) and each adding a cubic of its own at the output (ex, ey).
// One pole on the product, a resistance at the output, and at each pin a level
// behind a resistance whose diode curvature is a cubic of its own (px, py).

`include "constants.vams"
`include "disciplines.vams"

module siaq(ix, iy, iout, vss);
    inout ix, iy, iout, vss;
    electrical ix, iy, iout, vss, p;

    // full scale
    parameter real ifs = 10e-6 from (0:inf);

    // product and offset
    parameter real gain = 1.0;
    parameter real c0 = 0.0;

    // bend of each input ahead of the product
    parameter real kx2 = 0.0;
    parameter real kx3 = 0.0;
    parameter real ky2 = 0.0;
    parameter real ky3 = 0.0;

    // error of each input at the output
    parameter real ex1 = 0.0;
    parameter real ex2 = 0.0;
    parameter real ex3 = 0.0;
    parameter real ey1 = 0.0;
    parameter real ey2 = 0.0;
    parameter real ey3 = 0.0;

    // pins
    parameter real vinx = 0.65;
    parameter real viny = 0.65;
    parameter real rinx = 3e3 from (0:inf);
    parameter real riny = 3e3 from (0:inf);
    parameter real px2 = 0.0;
    parameter real px3 = 0.0;
    parameter real py2 = 0.0;
    parameter real py3 = 0.0;
    parameter real rout = 100e6 from (0:inf);
    parameter real vout0 = 0.85;

    // pole of the product
    parameter real fpole = 15e6 from (0:inf);

    real sx, sy, cx, cy, x, y, fx, fy, product, tau;

    analog begin
        // input pins, sx and sy the currents that the small-signal resistance alone would give
        sx = (V(ix, vss) - vinx) / rinx / ifs;
        sy = (V(iy, vss) - viny) / riny / ifs;
        // Beyond twice full scale the cubic goes on as its tangent, so that the pin
        // stays monotonic and the operating point has one root.
        cx = min(max(sx, -2.0), 2.0);
        cy = min(max(sy, -2.0), 2.0);
        x = cx * (1.0 + px2 * cx + px3 * cx * cx) + (sx - cx) * (1.0 + 2.0 * px2 * cx + 3.0 * px3 * cx * cx);
        y = cy * (1.0 + py2 * cy + py3 * cy * cy) + (sy - cy) * (1.0 + 2.0 * py2 * cy + 3.0 * py3 * cy * cy);
        I(ix, vss) <+ ifs * x;
        I(iy, vss) <+ ifs * y;

        // product in units of full scale
        fx = x * (1.0 + kx2 * x + kx3 * x * x);
        fy = y * (1.0 + ky2 * y + ky3 * y * y);
        product = gain * fx * fy + c0
                + x * (ex1 + x * (ex2 + x * ex3))
                + y * (ey1 + y * (ey2 + y * ey3));

        // one pole, held on p as 1 V per full scale
        tau = 1.0 / (2.0 * `M_PI * fpole);
        I(p, vss) <+ V(p, vss) - product;
        I(p, vss) <+ ddt(tau * V(p, vss));

        // output, positive out of the pin
        I(iout, vss) <+ -ifs * V(p, vss) + (V(iout, vss) - vout0) / rout;
    end
endmodule
