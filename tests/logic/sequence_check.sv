`timescale 1ns / 1ps

module sequence_check (
    input logic        clk,
    input logic        rst_n,
    input logic        cmp,
    input logic [10:0] out_vector
);

    localparam logic [4:0] MID_CODE = 5'b10000;

    // the sequence in rising edges after the release of rst_n, and in periods within a trial
    localparam int FIRST_INTEGRATION = 4;
    localparam int TRIAL = 19;
    localparam int INTEGRATION = 16;
    localparam int DONE_EDGE = 98;
    localparam int HOLD_RELEASE_EDGE = 59;

    int  failures = 0;
    int  edges = 0;
    bit  armed = 1'b0, searching = 1'b0;
    real release_time = 0.0;
    real release_to_done = -1.0;
    int  strobes = 0, compares = 0, integrating = 0;

    logic [4:0] expected_code = MID_CODE;
    logic       decision;

    wire       done      = out_vector[10];
    wire       csa_hold  = out_vector[9];
    wire       compare   = out_vector[8];
    wire       strobe    = out_vector[7];
    wire       rep_reset = out_vector[6];
    wire       chop      = out_vector[5];
    wire [4:0] code      = out_vector[4:0];

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%.1f ns, %m: %s (out_vector %b)", $realtime, what, out_vector);
    endtask

    task automatic expect_bit(input string name, input logic actual, input logic wanted);
        if (actual !== wanted)
            fail($sformatf("edge %0d: %s is %b, not %b", edges, name, actual, wanted));
    endtask

    task automatic check_reset_state();
        if (out_vector !== {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, MID_CODE})
            fail("outputs are not in their reset state");
    endtask

    // outputs are judged from the first assertion of rst_n on
    always @(negedge rst_n) begin
        armed = 1'b1;
        searching = 1'b0;
        #1 check_reset_state();
    end

    always @(posedge rst_n) if (armed) begin
        searching = 1'b1;
        edges = 0;
        release_time = $realtime;
        release_to_done = -1.0;
        strobes = 0;
        compares = 0;
        integrating = 0;
        expected_code = MID_CODE;
    end

    // every output at every rising edge against the sequence
    always @(posedge clk) begin
        if (armed && rst_n === 1'b0)
            #1 check_reset_state();
        else if (searching) begin
            int trial, phase;
            edges++;
            decision = cmp;
            trial = (edges - FIRST_INTEGRATION) / TRIAL;
            phase = (edges - FIRST_INTEGRATION) % TRIAL;
            if (edges >= FIRST_INTEGRATION && edges < DONE_EDGE && phase == INTEGRATION + 1) begin
                if (decision !== 1'b0 && decision !== 1'b1)
                    fail($sformatf("comparator decision of trial %0d is unknown", trial));
                if (!decision)
                    expected_code[4 - trial] = 1'b0;
                if (trial < 4)
                    expected_code[3 - trial] = 1'b1;
            end
            #1;
            if (edges < FIRST_INTEGRATION) begin
                expect_bit("rep_reset", rep_reset, 1'b1);
                expect_bit("chop", chop, 1'b0);
                expect_bit("strobe", strobe, 1'b0);
                expect_bit("done", done, 1'b0);
            end else if (edges < DONE_EDGE) begin
                expect_bit("rep_reset", rep_reset, phase > INTEGRATION);
                expect_bit("chop", chop, phase >= INTEGRATION / 2 && phase < INTEGRATION);
                expect_bit("strobe", strobe, phase == INTEGRATION);
                expect_bit("done", done, 1'b0);
            end else begin
                expect_bit("rep_reset", rep_reset, 1'b1);
                expect_bit("chop", chop, 1'b0);
                expect_bit("strobe", strobe, 1'b0);
                expect_bit("done", done, 1'b1);
            end
            expect_bit("csa_hold", csa_hold, edges < HOLD_RELEASE_EDGE);
            if (code !== expected_code)
                fail($sformatf("edge %0d: code %b, not %b", edges, code, expected_code));
            if (!rep_reset && !strobe && !done)
                integrating++;
            if (strobe)
                strobes++;
        end
    end

    // the comparator is clocked at the falling edge inside each strobe and at no other time
    always @(negedge clk)
        if (searching) begin
            #1 expect_bit("compare", compare, strobe);
            if (compare)
                compares++;
        end

    always @(posedge done)
        if (searching) begin
            release_to_done = $realtime - release_time;
            if (edges != DONE_EDGE)
                fail($sformatf("done at rising edge %0d after the release, not %0d", edges, DONE_EDGE));
            if (strobes != 5 || compares != 5 || integrating != 5 * INTEGRATION)
                fail($sformatf("%0d strobes, %0d comparator clocks and %0d integration periods, not 5, 5 and %0d",
                               strobes, compares, integrating, 5 * INTEGRATION));
        end

endmodule
