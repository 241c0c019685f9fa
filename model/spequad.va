// ======================================================================
// spequad.va  Behavioural model of the demodulator
// ======================================================================

`include "constants.vams"
`include "disciplines.vams"

module spequad(vdd, vss, xp, xn, yp, yn, out);
    inout vdd, vss, xp, xn, yp, yn, out;
    electrical vdd, vss, xp, xn, yp, yn, out;
    electrical core;

    // transfer
    parameter real vq   = 0.6    from (-inf:inf);   // quiescent output (V)
    parameter real k    = 2.0    from (-inf:inf);   // gain (1/V)
    parameter real ox   = 0.0    from (-inf:inf);   // x offset (V)
    parameter real oy   = 0.0    from (-inf:inf);   // y offset (V)
    parameter real c3   = 0.0    from (-inf:inf);   // cubic term (1/V^2)
    parameter real fp   = 30e6   from (0:inf);      // output pole (Hz)

    // loading
    parameter real cin  = 1e-12  from [0:inf);      // each input pin to vss (F)
    parameter real rin  = 1e12   from (0:inf);      // each input pin to vss (ohm)
    parameter real rout = 100    from (0:inf);      // output resistance (ohm)
    parameter real idd  = 270e-6 from [0:inf);      // supply current (A)

    real x, y, target, tau;

    analog begin
        x = V(xp, xn);
        y = V(yp, yn);
        target = vq + k * (x - ox) * (y - oy) * (1 + c3 * (x * x + y * y));

        // one pole: unit conductance and a capacitance of tau on core
        tau = 1 / (2 * `M_PI * fp);
        I(core, vss) <+ V(core, vss) - target;
        I(core, vss) <+ ddt(tau * V(core, vss));

        // output
        I(out, vss) <+ (V(out, vss) - V(core, vss)) / rout;

        // input loading
        I(xp, vss) <+ V(xp, vss) / rin + ddt(cin * V(xp, vss));
        I(xn, vss) <+ V(xn, vss) / rin + ddt(cin * V(xn, vss));
        I(yp, vss) <+ V(yp, vss) / rin + ddt(cin * V(yp, vss));
        I(yn, vss) <+ V(yn, vss) / rin + ddt(cin * V(yn, vss));

        // supply
        I(vdd, vss) <+ idd;
    end
endmodule
