`timescale 1ns / 1ps

module shaper (
    input  logic tick,
    input  real  time_step,
    input  real  in,
    input  real  pole_zero,
    input  real  units,
    input  real  gm,
    input  real  gm2,
    input  real  gm3,
    input  real  c_hp,
    input  real  c_hp_node,
    input  real  c_lp1,
    input  real  c_out,
    input  real  lag,
    output real  out
);

    real hp = 0.0, lp1 = 0.0, lp2 = 0.0, in_last = 0.0;

    initial out = 0.0;

    // output current of one section: units OTAs in parallel, each gm v + gm2 v^2 + gm3 v^3.
    // beyond the fitted range the cubic can turn back into a negative conductance, so the input
    // is held at the cubic's extremum, as the tail current holds the real ota
    function automatic real section(input real v);
        real low, high, spread, root [0:1];
        low = -1e9;
        high = 1e9;
        root = '{0.0, 0.0};
        if (gm3 != 0.0) begin
            spread = gm2 * gm2 - 3.0 * gm3 * gm;
            if (spread >= 0.0)
                root = '{(-gm2 - $sqrt(spread)) / (3.0 * gm3), (-gm2 + $sqrt(spread)) / (3.0 * gm3)};
        end else if (gm2 != 0.0)
            root = '{-gm / (2.0 * gm2), -gm / (2.0 * gm2)};
        foreach (root[k]) begin
            if (root[k] > 0.0 && root[k] < high) high = root[k];
            if (root[k] < 0.0 && root[k] > low) low = root[k];
        end
        if (v > high) v = high;
        if (v < low) v = low;
        return units * v * (gm + v * (gm2 + v * gm3));
    endfunction

    // high-pass: c_hp from in to hp, c_hp_node from hp to ground, ota0 from hp to vmid, and the
    // pole-zero current into hp
    // low-pass: ota1 drives c_lp1 from hp - lp2, ota2 drives c_out from lp1 - lp2
    // out: lp2 behind the first-order lag that holds the real shaper's excess phase
    always @(posedge tick) begin
        hp <= hp + (c_hp * (in - in_last) + time_step * (section(-hp) + pole_zero)) / (c_hp + c_hp_node);
        in_last <= in;
        lp1 <= lp1 + time_step * section(hp - lp2) / c_lp1;
        lp2 <= lp2 + time_step * section(lp1 - lp2) / c_out;
        out <= (lag > time_step) ? out + time_step * (lp2 - out) / lag : lp2;
    end

endmodule
