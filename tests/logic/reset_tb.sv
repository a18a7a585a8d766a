`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 100.0;

    logic        clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;
    bit          clock_on = 1'b1, armed = 1'b0;
    logic [10:0] out_vector;
    int          unknown_outputs = 0, samples = 0;

    cal_sar dut (.in_vector({clk, rst_n, cmp}), .out_vector(out_vector));

    initial forever #(PERIOD / 2) if (clock_on) clk = ~clk;

    // comparator decisions from a fixed pseudo-random decisions, each after compare rises
    logic [7:0] decisions = 8'h5a;

    always @(posedge out_vector[8]) begin
        decisions = {decisions[6:0], decisions[7] ^ decisions[5] ^ decisions[4] ^ decisions[3]};
        cmp <= #20 decisions[0];
    end

    // every output bit, from the first assertion of rst_n on
    task automatic sample(input string when);
        if (!armed)
            return;
        samples++;
        for (int k = 0; k < $bits(out_vector); k++)
            if ($isunknown(out_vector[k])) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("%.1f ns, %s: out_vector[%0d] unknown (%b)", $realtime, when, k, out_vector);
            end
    endtask

    always @(clk) #1 sample(clk ? "rising edge" : "falling edge");

    always @(negedge rst_n) begin
        armed = 1'b1;
        #1 sample("assertion of rst_n");
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // power-up with rst_n high, then its first assertion between edges
        cycles(3);
        #(0.3 * PERIOD) rst_n = 1'b0;
        cycles(4);

        // a whole search, released on a falling edge
        @(negedge clk) rst_n = 1'b1;
        cycles(110);

        // asserted during a search, released just before a rising edge
        @(negedge clk) rst_n = 1'b0;
        cycles(2);
        @(negedge clk) rst_n = 1'b1;
        cycles(40);
        #(0.4 * PERIOD) rst_n = 1'b0;
        cycles(1);
        #(PERIOD - 1) rst_n = 1'b1;
        cycles(50);

        // asserted with the clock stopped, and the clock restarted in reset
        @(negedge clk) clock_on = 1'b0;
        #(2 * PERIOD) rst_n = 1'b0;
        #(5 * PERIOD) clock_on = 1'b1;
        cycles(3);
        @(negedge clk) rst_n = 1'b1;
        cycles(30);

        // asserted on a rising edge
        @(posedge clk) rst_n = 1'b0;
        cycles(2);
        @(negedge clk) rst_n = 1'b1;
        cycles(110);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
