`include "constants.vams"
`include "disciplines.vams"

module gm_unit(inp, inn, outp, outn, ref);
    inout inp, inn, outp, outn, ref;
    electrical inp, inn, outp, outn, ref;
    electrical vf;      // the lagged input difference, in volts
    electrical ve;      // its slow mean square, in volts^2

    (* type="instance" *) parameter real g1 = 47e-6 from (0:inf);     // S, differential transconductance
    (* type="instance" *) parameter real a3 = 0.0;                    // A/V^3, cubic term (positive compresses)
    (* type="instance" *) parameter real a5 = 0.0;                    // A/V^5, fifth-order term
    (* type="instance" *) parameter real b2 = 0.0;                    // A/V^3, gain against mean square
    (* type="instance" *) parameter real taue = 1.5e-6 from (0:inf);  // s, mean-square filter
    (* type="instance" *) parameter real tau = 0.0 from [0:inf);      // s, input pole: lag = atan(2 pi f tau)
    (* type="instance" *) parameter real go = 0.0 from [0:inf);       // S, output conductance, each side to ref
    (* type="instance" *) parameter real cout = 0.0 from [0:inf);     // F, output capacitance, each side to ref
    (* type="instance" *) parameter real cin = 0.0 from [0:inf);      // F, input capacitance, each side to ref
    (* type="instance" *) parameter real gcm = 50e-6 from [0:inf);    // S, output common-mode hold, each side

    real vd, x, i, vcmo;

    analog begin
        vd = V(inp, inn);
        // lag at fc: vf = vd / (1 + s tau), no delay
        I(vf) <+ V(vf) - vd;
        I(vf) <+ ddt(tau * V(vf));
        x = V(vf);
        // slow mean square: ve = x^2 / (1 + s taue)
        I(ve) <+ V(ve) - x * x;
        I(ve) <+ ddt(taue * V(ve));

        // i = (g1 + b2 ve) x - a3 x^3 - a5 x^5, into outp
        i = (g1 + b2 * V(ve)) * x - a3 * x * x * x - a5 * x * x * x * x * x;
        I(outn, outp) <+ 0.5 * i;

        // output conductance and capacitance
        I(outp, ref) <+ go * V(outp, ref) + ddt(cout * V(outp, ref));
        I(outn, ref) <+ go * V(outn, ref) + ddt(cout * V(outn, ref));

        // input capacitance
        I(inp, ref) <+ ddt(cin * V(inp, ref));
        I(inn, ref) <+ ddt(cin * V(inn, ref));

        // output cm hold, no differential part
        vcmo = 0.5 * (V(outp) + V(outn));
        I(outp, ref) <+ gcm * (vcmo - V(ref));
        I(outn, ref) <+ gcm * (vcmo - V(ref));
    end
endmodule
