`timescale 1ns / 1ps

module replica (
    input  logic tick,
    input  real  time_step,
    input  logic rep_reset,
    input  logic chop,
    input  logic strobe,
    input  real  gm,
    input  real  gm2,
    input  real  gm3,
    input  real  gain,
    input  real  step,
    input  real  offset,
    input  real  c_rep,
    output real  integrated
);

    initial integrated = 0.0;

    function automatic real ota(input real v);
        return v * (gm + v * (gm2 + v * gm3));
    endfunction

    // the chop swaps the ota's inputs and C_rep's plates together, so the step keeps its sign
    // across C_rep while the offset and the even-order term change theirs
    always @(posedge tick) begin
        real drive;
        drive = chop ? -ota(-step + offset) : ota(step + offset);
        if (rep_reset)
            integrated <= 0.0;
        else if (!strobe)
            integrated <= integrated + time_step * gain * drive / c_rep;
    end

endmodule
