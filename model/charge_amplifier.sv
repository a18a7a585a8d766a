`timescale 1ns / 1ps

module charge_amplifier (
    input  logic tick,
    input  real  time_step,
    input  real  collected_fc,
    input  logic hold,
    input  real  gain,
    input  real  rise,
    input  real  decay,
    output real  out
);

    real counted_fc = 0.0;
    real feedback = 0.0;

    initial out = 0.0;

    // feedback is the voltage that the charge leaves on Cf, and the output follows it through the
    // loop's own pole; the reset MOS drains Cf, and drains it fully while hold is high
    always @(posedge tick) begin
        if (hold)
            feedback <= 0.0;
        else
            feedback <= feedback + gain * (collected_fc - counted_fc) * 1e-15 - time_step * feedback / decay;
        counted_fc <= collected_fc;
        out <= out + time_step * (feedback - out) / rise;
    end

endmodule
