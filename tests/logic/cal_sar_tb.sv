`timescale 1ns / 1ps

module cal_sar_tb;

    logic       clk = 1'b0, rst_n = 1'b0, cmp = 1'b0;
    logic [10:0] out_vector;
    int         failures = 0;

    cal_sar dut (.in_vector({clk, rst_n, cmp}), .out_vector(out_vector));

    wire       done      = out_vector[10];
    wire       csa_hold  = out_vector[9];
    wire       compare   = out_vector[8];
    wire       strobe    = out_vector[7];
    wire       rep_reset = out_vector[6];
    wire       chop      = out_vector[5];
    wire [4:0] code      = out_vector[4:0];

    always #50 clk = ~clk;

    // a replica whose integrated voltage reaches the threshold at code + fraction = target
    real target;
    always @(posedge compare) #5 cmp = (real'(code) + 0.5 < target);

    // compare rises half a period into each strobe, never outside one
    int compares;
    always @(posedge compare) begin
        compares++;
        if (!strobe || clk) begin
            $display("compare rose outside the strobe's second half");
            failures++;
        end
    end

    task automatic run_search(input real goal, output int found, output int cycles);
        target = goal;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #20;
        if ($isunknown(out_vector)) begin
            $display("unknown output in reset: %b", out_vector);
            failures++;
        end
        if (!csa_hold || !rep_reset || done) begin
            $display("reset state wrong: %b", out_vector);
            failures++;
        end
        rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < 200) begin
            @(posedge clk);
            cycles++;
            if ($isunknown(out_vector)) begin
                $display("unknown output at cycle %0d", cycles);
                failures++;
            end
        end
        #1;
        found = code;
    endtask

    int found, cycles, strobes, integrations;

    // integration window of each trial: 16 cycles, chop high for the last 8
    always @(posedge clk) if (rst_n && !rep_reset && !strobe) integrations++;

    initial begin
        for (int goal = 0; goal <= 32; goal++) begin
            integrations = 0;
            compares = 0;
            run_search(real'(goal), found, cycles);
            if (found != (goal > 31 ? 31 : (goal > 0 ? goal - 1 : 0))) begin
                $display("target %0d: code %0d", goal, found);
                failures++;
            end
            if (cycles > 120 || cycles < 95) begin
                $display("target %0d: %0d cycles", goal, cycles);
                failures++;
            end
            if (integrations != 80) begin
                $display("target %0d: %0d integration cycles", goal, integrations);
                failures++;
            end
            if (compares != 5) begin
                $display("target %0d: %0d comparator clocks", goal, compares);
                failures++;
            end
            if (csa_hold) begin
                $display("target %0d: csa_hold still high at done", goal);
                failures++;
            end
        end
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
