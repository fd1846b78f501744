// ----------------------------------------------------------------------------
// ota.va  Small-signal transconductor of the Duntra filter
// ----------------------------------------------------------------------------

`include "disciplines.vams"

// Each input reaches the output through its own first-order section,
//   Iout = gm * (Hp(s) * V(inp) - Hn(s) * V(inn)),  H(s) = (1 + s*tau_zero) / (1 + s*tau_pole),
// because the mirror delays the two halves of the pair current unequally.
// Each input node holds Cin * (1 + s*tau_lead), whose real part is the
// negative input conductance that the moving tail gives near the cutoff.

module ota_va(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical pole_p, pole_n, lead_p, lead_n;

    // Transconductance and output
    parameter real gm         = 100e-6 from (0:inf);
    parameter real gout       = 0      from [0:inf);
    parameter real cout       = 0      from [0:inf);
    parameter real vq         = 0.85;

    // Excess phase of each input path
    parameter real tau_pole_p = 0      from [0:inf);
    parameter real tau_zero_p = 0;
    parameter real tau_pole_n = 0      from [0:inf);
    parameter real tau_zero_n = 0;

    // Input nodes
    parameter real cinp       = 0      from [0:inf);
    parameter real cinn       = 0      from [0:inf);
    parameter real tau_lead_p = 0;
    parameter real tau_lead_n = 0;

    analog begin
        // Input paths, each a pole on a 1 S node followed by its zero
        I(pole_p) <+ V(pole_p) - V(inp) + ddt(tau_pole_p * V(pole_p));
        I(pole_n) <+ V(pole_n) - V(inn) + ddt(tau_pole_n * V(pole_n));

        // Output current, into out for a positive difference
        I(out) <+ -gm * (V(pole_p) + ddt(tau_zero_p * V(pole_p))
                            - V(pole_n) - ddt(tau_zero_n * V(pole_n)));
        I(out) <+ gout * (V(out) - vq) + ddt(cout * V(out));

        // Input nodes
        I(lead_p) <+ V(lead_p) - V(inp) - ddt(tau_lead_p * V(inp));
        I(lead_n) <+ V(lead_n) - V(inn) - ddt(tau_lead_n * V(inn));
        I(inp) <+ ddt(cinp * V(lead_p));
        I(inn) <+ ddt(cinn * V(lead_n));
    end
endmodule
