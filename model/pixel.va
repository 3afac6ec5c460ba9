// Behavioural keenspike pixel, integrated as a spike phase.

`include "constants.vams"
`include "disciplines.vams"

module keenspike_pixel(node, trim0, trim1, trim2, trim3, req, vss);
    inout node, vss;
    input trim0, trim1, trim2, trim3;
    output req;
    electrical node, trim0, trim1, trim2, trim3, req, vss;
    electrical phase;  // spikes since the start, one per volt

    // CHARGE PER SPIKE
    parameter real q0 = 40.6e-15 from (0:inf);  // C, at code 0
    parameter real dq0 = 2.4e-15;               // C, trim bit 0
    parameter real dq1 = 4.8e-15;               // C, trim bit 1
    parameter real dq2 = 9.6e-15;               // C, trim bit 2
    parameter real dq3 = 19.2e-15;              // C, trim bit 3
    parameter real curvature = 0.0;             // C per unit squared, the code in units
    parameter real dq12 = 0.0;                  // C, trim bits 1 and 2 together

    // INPUT AND RATE
    parameter real t_dead = 5e-9 from [0:inf);       // s, lost per spike
    parameter real i_leak = 50e-12;                  // A, out of the node with no input
    parameter real i_smooth = 1e-12 from (0:inf);    // A, rounding of the clamp at the leakage
    parameter real r_input = 1e3 from (0:inf);       // ohm, node to vss
    parameter real vdd = 1.2 from (0:inf);           // V, trim and req levels
    parameter real trim_width = 20e-3 from (0:inf);  // V, width of the trim inputs' step

    // REQUEST EDGE
    parameter real edge_width = 0.03 from (0:0.1];         // of a period, req 10 to 90%
    parameter integer points_per_spike = 4 from [3:inf);  // time points per period, each half holds one

    real i_in, i_net, i_eff;
    real bit0, bit1, bit2, bit3, code_units, charge, smallest_charge;
    real rate, armed, sharpness, grid, lag;

    analog begin
        // PARAMETER CHECK
        // A bound under the charge at every code.
        smallest_charge = q0 + min(dq0, 0.0) + min(dq1, 0.0) + min(dq2, 0.0) + min(dq3, 0.0)
                          + 225.0 * min(curvature, 0.0) + min(dq12, 0.0);
        if (smallest_charge <= 0)
            $fatal(1, "keenspike_pixel: charge per spike can fall to %g C, it must stay positive",
                   smallest_charge);

        // INPUT
        I(node, vss) <+ V(node, vss) / r_input;
        i_in = V(node, vss) / r_input;
        i_net = i_in - i_leak;

        // SMOOTH CLAMP
        // i_smooth * ln(1 + exp(i_net / i_smooth)), split so that exp never sees a positive argument.
        i_eff = max(i_net, 0.0) + i_smooth * ln(1.0 + exp(-abs(i_net) / i_smooth));

        // TRIM CODE
        bit0 = 0.5 * (1.0 + tanh((V(trim0, vss) - vdd / 2) / trim_width));
        bit1 = 0.5 * (1.0 + tanh((V(trim1, vss) - vdd / 2) / trim_width));
        bit2 = 0.5 * (1.0 + tanh((V(trim2, vss) - vdd / 2) / trim_width));
        bit3 = 0.5 * (1.0 + tanh((V(trim3, vss) - vdd / 2) / trim_width));
        code_units = bit0 + 2.0 * bit1 + 4.0 * bit2 + 8.0 * bit3;
        charge = q0 + bit0 * dq0 + bit1 * dq1 + bit2 * dq2 + bit3 * dq3 + curvature * code_units * code_units
                 + dq12 * bit1 * bit2;

        // RATE AND PHASE
        rate = i_eff / (charge + i_eff * t_dead);
        V(phase) <+ idt(rate, 0.0);

        // REQUEST
        // The node starts at its reset level, so req stays low until the first whole spike.
        armed = 0.5 * (1.0 + tanh((V(phase) - 0.75) / 0.02));
        sharpness = `M_PI * edge_width / atanh(0.8);
        V(req, vss) <+ vdd * armed * 0.5 * (1.0 + tanh(sin(2.0 * `M_PI * V(phase)) / sharpness));

        // STEP BOUND
        // Time points sit on a phase grid halfway between the edges, so each edge has one point on
        // either side at equal phase distance and its vdd/2 crossing interpolates onto the edge itself.
        // ngspice rejects a point whose bound is under 0.9 of the step that reached it, so the bound
        // stays within 5% of one grid step and a point off the grid returns to it by that much per step.
        // Instances side by side share their time points. The one asking for the shortest step sits on
        // its grid, and the others, sampled more often than they ask, see each crossing within half a
        // step of its edge.
        grid = V(phase) * points_per_spike - 0.5;
        lag = floor(grid + 0.5) - grid;
        if (rate > 0)
            $bound_step((1.0 + min(max(lag, -0.05), 0.05)) / (points_per_spike * rate));
    end
endmodule
