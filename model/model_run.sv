`timescale 1ns / 1ps

module model_run;

    localparam real PERIOD = 100.0;
    localparam real RELEASE = 1000.0;

    logic clk = 1'b0, rst_n = 1'b0;
    logic done;
    logic [4:0] code;
    real out;

    heightshaper_model dut (.clk(clk), .rst_n(rst_n), .done(done), .code(code), .out(out));

    always #(PERIOD / 2) clk = ~clk;

    real charge_fc = 4.0;
    string pulse = "pulse_model.txt";

    initial begin
        int file;
        real released, finished, start, peak, peak_time;
        void'($value$plusargs("charge=%f", charge_fc));
        void'($value$plusargs("pulse=%s", pulse));

        #(RELEASE) rst_n = 1'b1;
        released = $realtime;
        fork
            wait (done === 1'b1);
            #(200 * PERIOD);
        join_any
        disable fork;
        if (done !== 1'b1)
            $fatal(1, "calibration did not finish within 200 periods");
        finished = $realtime;

        // the pulse, from a settled channel
        #(2000.0);
        start = $realtime;
        dut.hit(charge_fc);
        file = $fopen(pulse, "w");
        peak = 0.0;
        peak_time = 0.0;
        repeat (1500) begin
            $fdisplay(file, "%.4e %.6e", ($realtime - start) * 1e-9, out);
            if (out > peak) begin
                peak = out;
                peak_time = $realtime - start;
            end
            #2.0;
        end
        $fclose(file);

        $display("code = %0d", code);
        $display("cal_cycles = %.1f", (finished - released) / PERIOD);
        $display("peak_mv = %.4f", peak * 1e3);
        $display("peaking_ns = %.1f", peak_time);
        $finish;
    end

endmodule
