`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 100.0;
    localparam int  CHANNELS = 3;
    localparam logic [1:0] FREE = 2'd0, STUCK_LOW = 2'd1, STUCK_HIGH = 2'd2, IDEAL = 2'd3;

    logic clk = 1'b0, rst_n = 1'b1;
    bit   clock_on = 1'b1;
    int   failures = 0;

    logic [1:0] comparator = FREE;
    real        target = 0.0;

    initial forever #(PERIOD / 2) if (clock_on) clk = ~clk;

    // one channel for each parameter file, the same clock and reset for all
    string case_names [CHANNELS] = '{"logic_nominal", "logic_below_range", "logic_above_range"};
    int    case_codes [CHANNELS] = '{14, 0, 31};

    logic [CHANNELS-1:0] done;
    logic [4:0]          code [CHANNELS];
    real                 out [CHANNELS];
    logic [CHANNELS-1:0] ideal = '0;

    for (genvar i = 0; i < CHANNELS; i++) begin : channel
        // a string parameter can't be handed down in Icarus, so each file is named in its own branch
        if (i == 0) begin : model
            heightshaper_model #(.PARAMETERS("tests/cases/logic_nominal.txt")) dut (
                .clk(clk), .rst_n(rst_n), .done(done[i]), .code(code[i]), .out(out[i]));
        end else if (i == 1) begin : model
            heightshaper_model #(.PARAMETERS("tests/cases/logic_below_range.txt")) dut (
                .clk(clk), .rst_n(rst_n), .done(done[i]), .code(code[i]), .out(out[i]));
        end else begin : model
            heightshaper_model #(.PARAMETERS("tests/cases/logic_above_range.txt")) dut (
                .clk(clk), .rst_n(rst_n), .done(done[i]), .code(code[i]), .out(out[i]));
        end

        sequence_check check (
            .clk(clk), .rst_n(rst_n), .cmp(model.dut.cmp), .out_vector(model.dut.calibration.out_vector));

        // an ideal comparator latches whether the trial code lies below the target
        always @(posedge model.dut.calibration.out_vector[8])
            ideal[i] <= #5 real'(code[i]) + 0.5 < target;
    end

    // Icarus refuses a force on the model's cmp from inside the generate block, and evaluates the
    // value of a force only once, so each new level is forced again as a constant
    always @(comparator, ideal) begin
        logic [CHANNELS-1:0] level;
        level = comparator == STUCK_LOW ? '0 : comparator == STUCK_HIGH ? '1 : ideal;
        if (comparator == FREE) begin
            release channel[0].model.dut.cmp;
            release channel[1].model.dut.cmp;
            release channel[2].model.dut.cmp;
        end else begin
            if (level[0]) force channel[0].model.dut.cmp = 1'b1; else force channel[0].model.dut.cmp = 1'b0;
            if (level[1]) force channel[1].model.dut.cmp = 1'b1; else force channel[1].model.dut.cmp = 1'b0;
            if (level[2]) force channel[2].model.dut.cmp = 1'b1; else force channel[2].model.dut.cmp = 1'b0;
        end
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%.1f ns: %s", $realtime, what);
    endtask

    function automatic int expected_code(input int index);
        case (comparator)
            FREE:       return case_codes[index];
            STUCK_LOW:  return 0;
            STUCK_HIGH: return 31;
            default:    return target > 31 ? 31 : target > 0 ? int'(target) - 1 : 0;
        endcase
    endfunction

    function automatic real release_to_done(input int index);
        case (index)
            0:       return channel[0].check.release_to_done;
            1:       return channel[1].check.release_to_done;
            default: return channel[2].check.release_to_done;
        endcase
    endfunction

    // rst_n is asserted between edges and released on a falling edge, as in the channel bench
    task automatic restart();
        @(posedge clk) #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
    endtask

    task automatic finish_search(input string name);
        fork
            wait (done === '1);
            #(200 * PERIOD);
        join_any
        disable fork;
        if (done !== '1)
            fail($sformatf("%s: done is %b after 200 periods", name, done));
        #(PERIOD);
    endtask

    task automatic expect_result(input string name, input bit exact);
        for (int i = 0; i < CHANNELS; i++) begin
            if ($isunknown(code[i]))
                fail($sformatf("%s, %s: code %b", name, case_names[i], code[i]));
            else if (exact && code[i] != expected_code(i))
                fail($sformatf("%s, %s: code %0d, not %0d", name, case_names[i], code[i], expected_code(i)));
            if (release_to_done(i) != 97.5 * PERIOD)
                fail($sformatf("%s, %s: done %.2f periods after the release, not 97.5", name, case_names[i],
                               release_to_done(i) / PERIOD));
        end
    endtask

    task automatic calibrate(input string name);
        restart();
        finish_search(name);
        expect_result(name, 1'b1);
    endtask

    // the clock stops with clk at the given level; done must stay low and the code known and still
    task automatic stop_clock(input logic level, input int after_edges);
        logic [4:0] held [CHANNELS];
        repeat (after_edges) @(posedge clk);
        if (level) @(posedge clk);
        else       @(negedge clk);
        clock_on = 1'b0;
        for (int i = 0; i < CHANNELS; i++)
            held[i] = code[i];
        repeat (30) begin
            #(PERIOD);
            for (int i = 0; i < CHANNELS; i++) begin
                if (done[i] !== 1'b0)
                    fail($sformatf("clock stopped at %b, %s: done is %b", level, case_names[i], done[i]));
                if ($isunknown(code[i]) || code[i] !== held[i])
                    fail($sformatf("clock stopped at %b, %s: code went from %b to %b", level, case_names[i],
                                   held[i], code[i]));
            end
        end
        clock_on = 1'b1;
    endtask

    initial begin
        #(PERIOD / 4) rst_n = 1'b0;

        // the model's own comparator
        calibrate("calibration");

        // a comparator stuck at either level
        comparator = STUCK_LOW;
        calibrate("comparator stuck low");
        comparator = STUCK_HIGH;
        calibrate("comparator stuck high");
        comparator = FREE;

        // the clock stops twice during a search and then runs on; the stopped trials integrate
        // for longer, so only the sequence and a known code are required of the result
        restart();
        stop_clock(1'b0, 30);
        stop_clock(1'b1, 40);
        finish_search("stopped clock");
        for (int i = 0; i < CHANNELS; i++)
            if ($isunknown(code[i]))
                fail($sformatf("stopped clock, %s: code %b", case_names[i], code[i]));

        // rst_n asserted during an integration and during a strobe, then a whole search again
        restart();
        repeat (45) @(posedge clk);
        restart();
        repeat (20) @(posedge clk);
        calibrate("reset during a search");

        // an ideal comparator, every target across the range and beyond its ends
        comparator = IDEAL;
        for (int goal = 0; goal <= 32; goal++) begin
            target = goal;
            calibrate($sformatf("ideal comparator, target %0d", goal));
        end

        failures += channel[0].check.failures + channel[1].check.failures + channel[2].check.failures;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
