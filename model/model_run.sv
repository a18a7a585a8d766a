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
    real leakage = 0.0;
    real over_range_fc = 0.0;
    real gap_us = 20.0;
    string pulse = "pulse_model.txt";

    // the model's own low-pass: a copy of its shaper at the code in use, driven by a small sine
    localparam real AMPLITUDE = 1e-3;
    localparam real SETTLE = 3000.0;

    real drive = 0.0;
    real probe_out;

    shaper probe (
        .tick(dut.tick), .time_step(dut.time_step), .in(drive), .pole_zero(0.0), .units(dut.shaper_units),
        .gm(dut.gm), .gm2(dut.gm2), .gm3(dut.gm3), .c_hp(dut.c_hp), .c_hp_node(dut.c_hp_node),
        .c_lp1(dut.c_lp1), .c_out(dut.c_out), .lag(dut.lowpass_lag), .out(probe_out));

    // out over hp at one frequency in MHz, from their swings over two periods after settling
    task automatic lowpass_gain(input real frequency, output real gain);
        real start, hp_low, hp_high, out_low, out_high;
        start = $realtime;
        hp_low = 1.0;
        hp_high = -1.0;
        out_low = 1.0;
        out_high = -1.0;
        while ($realtime - start < SETTLE + 2000.0 / frequency) begin
            @(negedge dut.tick);
            drive = AMPLITUDE * $sin(2.0 * 3.14159265358979 * frequency * 1e-3 * ($realtime - start));
            if ($realtime - start > SETTLE) begin
                if (probe.hp < hp_low) hp_low = probe.hp;
                if (probe.hp > hp_high) hp_high = probe.hp;
                if (probe_out < out_low) out_low = probe_out;
                if (probe_out > out_high) out_high = probe_out;
            end
        end
        drive = 0.0;
        gain = (out_high - out_low) / (hp_high - hp_low);
    endtask

    initial begin
        int file;
        real released, finished, start, baseline, peak, peak_time;
        void'($value$plusargs("charge=%f", charge_fc));
        void'($value$plusargs("pulse=%s", pulse));
        void'($value$plusargs("leakage=%f", leakage));
        void'($value$plusargs("over_range=%f", over_range_fc));
        void'($value$plusargs("gap_us=%f", gap_us));

        // leakage from the start, so that the amplifier starts at its operating point with it
        dut.leak(leakage);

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

        // the pulse, from a settled channel, after an over-range hit if one is asked for. it is
        // taken above out just before it
        #(2000.0);
        if (over_range_fc > 0.0) begin
            dut.hit(over_range_fc);
            #(gap_us * 1e3);
        end
        start = $realtime;
        baseline = out;
        dut.hit(charge_fc);
        file = $fopen(pulse, "w");
        peak = 0.0;
        peak_time = 0.0;
        repeat (1500) begin
            $fdisplay(file, "%.4e %.6e", ($realtime - start) * 1e-9, out - baseline);
            if (out - baseline > peak) begin
                peak = out - baseline;
                peak_time = $realtime - start;
            end
            #2.0;
        end
        $fclose(file);

        $display("code = %0d", code);
        $display("cal_cycles = %.1f", (finished - released) / PERIOD);
        $display("baseline_mv = %.4f", baseline * 1e3);
        $display("peak_mv = %.4f", peak * 1e3);
        $display("peaking_ns = %.1f", peak_time);
        if ($test$plusargs("no_cutoff"))
            $finish;

        // -3 dB point by the secant method on log gain against log frequency, where the low-pass is
        // nearly straight; its gain at low frequencies is exactly 1
        begin
            real frequency [0:1], error [0:1], gain, next;
            frequency[0] = 0.7;
            frequency[1] = 1.4;
            for (int k = 0; k < 2; k++) begin
                lowpass_gain(frequency[k], gain);
                error[k] = $ln(gain) + 0.5 * $ln(2.0);
            end
            repeat (8) begin
                if (error[1] != error[0] && $abs(frequency[1] / frequency[0] - 1.0) > 1e-6) begin
                    next = $exp($ln(frequency[1]) - error[1] * ($ln(frequency[1]) - $ln(frequency[0])) / (error[1] - error[0]));
                    if (next < 0.05) next = 0.05;
                    if (next > 20.0) next = 20.0;
                    lowpass_gain(next, gain);
                    frequency[0] = frequency[1];
                    error[0] = error[1];
                    frequency[1] = next;
                    error[1] = $ln(gain) + 0.5 * $ln(2.0);
                end
            end
            $display("lowpass_cutoff_mhz = %.5f", frequency[1]);
            $display("lowpass_cutoff_error_db = %.5f", 20.0 * error[1] / $ln(10.0));
        end
        $finish;
    end

endmodule
