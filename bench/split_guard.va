`include "disciplines.vams"

// Time-step guard of the loop bench's settling run. A behavioural fb edge gives the
// simulator no breakpoint and is stepped over at the run's largest step, so this
// device bounds the step from just before each fb edge and each rising reference edge
// until the pfd and pump have answered the rising ones. It reads the stand-in ring's phase (fb cycles),
// frequency (GHz) and phase offset and drives nothing.
module split_guard(ph, f, off);
    inout ph, f, off;
    electrical ph, f, off;
    parameter real shift = 0.0;          // fb cycles of ring-to-fb delay per GHz
    parameter real ratio = 16.0;
    parameter real tref = 2.5e-9 from (0:inf);
    parameter real tfirst = 0.0;         // a reference edge at the pfd input
    parameter real fine = 3e-12 from (0:inf);
    parameter real before = 15e-12 from (0:inf);
    parameter real after = 100e-12 from (0:inf);
    real u, r, rate, rise_ahead, rise_behind, edge_ahead, edge_behind, ref_ahead, ref_behind, ahead;
    analog begin
        u = V(ph) - V(f) * shift + V(off);
        rate = max(V(f), 1e-3) * 1e9 / ratio;
        r = ($abstime - tfirst) / tref;
        // fb rises where u is whole and falls half way between
        rise_ahead = (floor(u) + 1.0 - u) / rate;
        rise_behind = (u - floor(u)) / rate;
        edge_ahead = (floor(2.0 * u) + 1.0 - 2.0 * u) / (2.0 * rate);
        edge_behind = (2.0 * u - floor(2.0 * u)) / (2.0 * rate);
        ref_ahead = (floor(r) + 1.0 - r) * tref;
        ref_behind = (r - floor(r)) * tref;
        ahead = min(edge_ahead, ref_ahead);
        if (ahead < before || edge_behind < before || rise_behind < after || ref_behind < after)
            $bound_step(fine);
        else
            $bound_step(max(fine, 0.5 * (ahead - before)));
    end
endmodule
