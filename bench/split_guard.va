`include "disciplines.vams"

// Time-step guard of the loop bench's settling run. A behavioural fb edge gives the
// simulator no breakpoint and is stepped over at the run's largest step, and the kit
// buffer stalls Newton when its input edge is crossed in long steps, so this device
// bounds the step from just before each fb and reference edge until the pfd, the pump
// and the buffer have answered. It reads the stand-in ring's phase (fb cycles),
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
    parameter real fall_after = 40e-12 from (0:inf);
    parameter real fall = 0.5;           // reference fall, periods after its rise
    parameter real start = 0.0;          // fine steps until the deck leaves its initial state
    parameter real tevent = -1.0;        // one more edge, the pfd enable
    real u, r, rf, rate, rise_behind, edge_ahead, edge_behind, ref_ahead, ref_behind, fall_ahead, fall_behind, ahead, since;
    analog begin
        u = V(ph) - V(f) * shift + V(off);
        rate = max(V(f), 1e-3) * 1e9 / ratio;
        r = ($abstime - tfirst) / tref;
        // fb rises where u is whole and falls half way between
        rise_behind = (u - floor(u)) / rate;
        edge_ahead = (floor(2.0 * u) + 1.0 - 2.0 * u) / (2.0 * rate);
        edge_behind = (2.0 * u - floor(2.0 * u)) / (2.0 * rate);
        ref_ahead = (floor(r) + 1.0 - r) * tref;
        ref_behind = (r - floor(r)) * tref;
        rf = r - fall;
        fall_ahead = (floor(rf) + 1.0 - rf) * tref;
        fall_behind = (rf - floor(rf)) * tref;
        ahead = min(min(edge_ahead, ref_ahead), fall_ahead);
        // time since the last window closed; the bound grows from fine with it, without a jump
        if ($abstime < tevent)
            ahead = min(ahead, tevent - $abstime);
        since = min(min(min(rise_behind - after, ref_behind - after), min(edge_behind, fall_behind) - fall_after),
                    $abstime - start);
        if ($abstime >= tevent)
            since = min(since, $abstime - tevent - after);
        if (ahead < before || since < 0.0)
            $bound_step(fine);
        else
            $bound_step(max(fine, min(0.5 * (ahead - before), fine + 0.5 * since)));
    end
endmodule
