`timescale 1ns / 1ps

module model_inl;

    localparam real PERIOD = 100.0;

    logic clk = 1'b0, rst_n = 1'b0;
    logic done;
    logic [4:0] code;
    real out;

    heightshaper_model dut (.clk(clk), .rst_n(rst_n), .done(done), .code(code), .out(out));

    always #(PERIOD / 2) clk = ~clk;

    real first = 0.5, last = 8.0, step = 0.1, spacing = 20000.0;

    initial begin
        real charge, baseline, peak;
        void'($value$plusargs("first=%f", first));
        void'($value$plusargs("last=%f", last));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("spacing=%f", spacing));

        #1000.0 rst_n = 1'b1;
        fork
            wait (done === 1'b1);
            #(200 * PERIOD);
        join_any
        disable fork;
        if (done !== 1'b1)
            $fatal(1, "calibration did not finish within 200 periods");
        $display("code = %0d", code);
        #2000.0;

        // each hit rides on the slow tail of the ones before, so its peak is taken from the level just before it
        for (int k = 0; first + k * step <= last + step / 2; k++) begin
            charge = first + k * step;
            baseline = out;
            peak = out;
            dut.hit(charge);
            repeat (1000) begin
                #2.0;
                if (out > peak)
                    peak = out;
            end
            $display("hit %.3f %.6e", charge, peak - baseline);
            #(spacing - 2000.0);
        end
        $finish;
    end

endmodule
