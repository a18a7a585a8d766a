`timescale 1ns / 1ps

module comparator (
    input  logic compare,
    input  real  integrated,
    input  real  threshold,
    input  real  kick,
    input  real  offset,
    output logic cmp
);

    initial cmp = 1'b0;

    // plate b ends at v_int - integrated, against v_thl = v_int - threshold
    always @(posedge compare)
        cmp <= threshold - integrated + kick > offset;

endmodule
