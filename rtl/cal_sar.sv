`timescale 1ns / 1ns

module cal_sar #(
    parameter int SETTLE_CYCLES = 2,
    parameter int INTEGRATE_CYCLES = 16
) (
    input  logic [2:0] in_vector,   // {clk, rst_n, cmp}
    output logic [10:0] out_vector  // {done, csa_hold, compare, strobe, rep_reset, chop, code[4:0]}
);

    typedef enum logic [2:0] {SETTLE, INTEGRATE, STROBE, FINISH, IDLE} state_t;

    logic clk, rst_n, cmp;
    assign {clk, rst_n, cmp} = in_vector;

    logic       done, csa_hold, compare, strobe, rep_reset, chop;
    logic [4:0] code;
    assign out_vector = {done, csa_hold, compare, strobe, rep_reset, chop, code};

    // reset release synchronizer
    logic [1:0] release_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    wire running = release_sync[1];

    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [4:0] trial;

    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            state     <= SETTLE;
            count     <= '0;
            bit_index <= 3'd4;
            trial     <= 5'b10000;
            code      <= 5'b10000;
            done      <= 1'b0;
            csa_hold  <= 1'b1;
            rep_reset <= 1'b1;
            chop      <= 1'b0;
            strobe    <= 1'b0;
        end else begin
            case (state)
                SETTLE:
                    if (count == SETTLE_CYCLES - 1) begin
                        state     <= INTEGRATE;
                        count     <= '0;
                        rep_reset <= 1'b0;
                    end else
                        count <= count + 1'b1;

                INTEGRATE: begin
                    count <= count + 1'b1;
                    if (count == INTEGRATE_CYCLES / 2 - 1)
                        chop <= 1'b1;
                    if (count == INTEGRATE_CYCLES - 1) begin
                        state  <= STROBE;
                        count  <= '0;
                        chop   <= 1'b0;
                        strobe <= 1'b1;
                    end
                end

                // the comparator was clocked half a period ago: its latch holds the decision
                STROBE: begin
                    strobe    <= 1'b0;
                    rep_reset <= 1'b1;
                    if (!cmp)
                        code <= code & ~trial;
                    if (bit_index == 3'd0)
                        state <= FINISH;
                    else begin
                        state     <= SETTLE;
                        bit_index <= bit_index - 1'b1;
                        trial     <= trial >> 1;
                        code      <= (cmp ? code : code & ~trial) | (trial >> 1);
                    end
                    // the charge amplifier leaves its hold two trials before done, so its reset gate's slow ramp is over by then
                    if (bit_index == 3'd2)
                        csa_hold <= 1'b0;
                end

                FINISH: begin
                    state <= IDLE;
                    done  <= 1'b1;
                end

                default: ;
            endcase
        end
    end

    // the comparator is clocked half a period into the strobe, once plate a has settled on v_int,
    // so the read switch's charge is gone before the decision
    always_ff @(negedge clk or negedge running)
        if (!running) compare <= 1'b0;
        else          compare <= strobe;

endmodule
