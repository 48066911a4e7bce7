// bielt_mixer: Bielt's mixer path (tail_mirror, gilbert_cell, if_buffer) as its equations.
// Compiled by OpenVAF for ngspice (make model); continuous-time functions only.
// Every voltage and current below is differential: v = V(rfp) - V(rfn), v_lo = V(lop) - V(lon),
// i_rf and i_if are (current of the p side) - (current of the n side), v_x = IF - IF bar
// at the quad's drains.
//
//   i_rf = a1 v + a2 v^2 + a3 v^3                        the degenerated Gm pair
//   i_if = i_rf tanh(v_lo / v_sw) + b2 v^2                the quad commutes i_rf; b2 does not
//   v_x  = rl i_if / (1 + s rl c_if)                      the loads RL and the IF filter
//   V(ifp) - V(ifn) = a_sf f(v_x) + v_if_os,  (V(ifp) + V(ifn)) / 2 = v_if_cm    the followers
//   f(v) = v_c tanh(v / v_c), v_c = (-3 c3)^(-1/2)  for c3 < 0;  f(v) = v + c3 v^3  otherwise
//
// f is the third-order distortion made past the Gm pair (the quad and the loads): its Taylor
// series is v + c3 v^3. b2 is sized from iip2_dbm: IM2 of two equal tones of peak A at the port
// is b2 A^2 and each IF tone is a1 A (2/pi) k_sw, equal at the intercept A_iip2 = sqrt(2 r_ref P_iip2):
//   b2 = a1 (2/pi) k_sw / A_iip2
// The set IIP3 follows from A_iip3^2 = (4/3) |a1 / (a3 + c3 (rl (2/pi) k_sw)^2 a1^3)| at the port.
// The offset v_if_os is added past f, so that b2 alone makes the IM2.
// model.bench fits every parameter from block runs at each corner.
// The transistors' IF has the opposite sign (RL drops on the side that takes the current); no
// figure reads it. The polynomial holds over the fit's +-0.15 V at the port, not beyond.

`include "disciplines.vams"
`include "constants.vams"

module bielt_mixer(rfp, rfn, lop, lon, ifp, ifn, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical x; // v_x, the differential IF voltage at the quad's drains, as a node to vss

    // RF port: 100 ohm differential termination (2 x 50 ohm res_high_po to VRF in
    // gilbert_cell), here 2 x r_in/2 to vss, so the bench's source sees the real port
    parameter real r_in = 100 from (0:inf);
    // Gm pair: differential drain current against the differential gate voltage, fitted
    // from a DC sweep of the pair with its tails and bias (S, A/V^2, A/V^3)
    parameter real a1 = 9.5e-3;
    parameter real a2 = 0;
    parameter real a3 = -0.09;
    // commutation: tanh(v_lo / v_sw) of the LO's differential voltage at the pins; v_sw (V)
    // is set so that its fundamental over the bench's LO trapezoid is k_sw of a hard
    // switch's (4/pi), k_sw fitted from a transient of the quad with the real LO
    parameter real v_sw = 0.05 from (0:inf);
    // k_sw: the commutation's share of a hard switch, fitted; here it only sizes b2
    parameter real k_sw = 0.8 from (0:1];
    // IIP2 (dBm into 100 ohm at the port); the default leaves no second-order term
    parameter real iip2_dbm = 300;
    // loads: rl (ohm) is the IF voltage over the differential current at the quad's drains
    // (one side's RL with the follower's input and the quad's output in parallel); c_if
    // (F) sets the IF pole 1 / (2 pi rl c_if); both from a transient with the LO running
    parameter real rl = 1100 from (0:inf);
    parameter real c_if = 1.4e-12 from [0:inf);
    // the IF's third-order term past the Gm pair (1/V^2 of v_x), from a two-tone of the quad
    // and loads with the real LO; 0 leaves f linear
    parameter real c3 = 0;
    // source followers into the IF pins' loads: voltage gain at the IF, and the pins' common mode (V)
    parameter real a_sf = 0.95 from (0:inf);
    parameter real v_if_cm = 0.7;
    // IF offset at the pins (V, differential)
    parameter real v_if_os = 0;

    real v, v_lo, i_rf, i_if, b2, a_iip2, v_c, f_x;

    analog begin
        v = V(rfp, rfn);
        v_lo = V(lop, lon);

        // port termination
        I(rfp, vss) <+ V(rfp, vss) / (r_in / 2);
        I(rfn, vss) <+ V(rfn, vss) / (r_in / 2);

        // uncommutated second-order term from IIP2 (dBm referred to 100 ohm, 1 mW)
        a_iip2 = sqrt(2 * 100 * 1e-3 * pow(10, iip2_dbm / 10));
        b2 = a1 * (2 / `M_PI) * k_sw / a_iip2;

        i_rf = a1 * v + a2 * v * v + a3 * v * v * v;
        i_if = i_rf * tanh(v_lo / v_sw) + b2 * v * v;

        // the quad's drains: i_if into rl parallel c_if
        I(x, vss) <+ -i_if + V(x, vss) / rl + c_if * ddt(V(x, vss));

        // the IF's odd term
        if (c3 < 0) begin
            v_c = 1 / sqrt(-3 * c3);
            f_x = v_c * tanh(V(x, vss) / v_c);
        end else begin
            f_x = V(x, vss) + c3 * pow(V(x, vss), 3);
        end

        // followers: ideal sources at the pins (their ~1/gm and the pins' 2.5 pF put a pole
        // near 0.6 GHz, far from the IF)
        V(ifp, vss) <+ v_if_cm + 0.5 * (a_sf * f_x + v_if_os);
        V(ifn, vss) <+ v_if_cm - 0.5 * (a_sf * f_x + v_if_os);
    end
endmodule
