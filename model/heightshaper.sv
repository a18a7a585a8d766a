`timescale 1ns / 1ps

module heightshaper_model #(
    parameter string PARAMETERS = "model.txt"
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic       done,
    output logic [4:0] code,
    output real        out
);

    // parameter file
    localparam int CAPACITY = 256;
    string names [0:CAPACITY-1];
    real   values [0:CAPACITY-1];
    int    count = 0;

    function automatic real value(input string name);
        for (int k = 0; k < count; k++)
            if (names[k] == name)
                return values[k];
        $fatal(1, "%s: no value for %s", PARAMETERS, name);
        return 0.0;
    endfunction

    task automatic load();
        int file, found;
        string word, rest;
        real number;
        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", PARAMETERS);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", word);
            if (found != 1)
                break;
            if (word.substr(0, 0) == "#") begin
                found = $fgets(rest, file);
                continue;
            end
            found = $fscanf(file, "%f", number);
            if (found != 1)
                $fatal(1, "%s: %s has no number", PARAMETERS, word);
            if (count == CAPACITY)
                $fatal(1, "%s: more than %0d values", PARAMETERS, CAPACITY);
            names[count] = word;
            values[count] = number;
            count++;
        end
        $fclose(file);
    endtask

    real time_step, csa_gain, csa_rise, csa_ceiling;
    real reset_current, reset_slope, follower_current, clamp_level, clamp_conductance;
    real servo_rate, servo_current, servo_slope, servo_offset, pole_zero_ratio;
    real shaper_units, c_hp, c_hp_node, c_lp1, c_out, lowpass_lag, c_rep;
    real replica_gain, replica_gain_slope, replica_code, replica_offset, divider_step, divider_threshold;
    real comparator_kick, comparator_offset;
    real gm_table [0:31], gm2_table [0:31], gm3_table [0:31];

    logic tick = 1'b0;
    logic loaded = 1'b0;

    initial begin
        load();
        time_step = value("time_step");
        csa_gain = value("csa_gain");
        csa_rise = value("csa_rise");
        csa_ceiling = value("csa_ceiling");
        reset_current = value("reset_current");
        reset_slope = value("reset_slope");
        follower_current = value("follower_current");
        clamp_level = value("clamp_level");
        clamp_conductance = value("clamp_conductance");
        servo_rate = value("servo_rate");
        servo_current = value("servo_current");
        servo_slope = value("servo_slope");
        servo_offset = value("servo_offset");
        pole_zero_ratio = value("pole_zero_ratio");
        shaper_units = value("shaper_units");
        c_hp = value("c_hp");
        c_hp_node = value("c_hp_node");
        c_lp1 = value("c_lp1");
        c_out = value("c_out");
        lowpass_lag = value("lowpass_lag");
        c_rep = value("c_rep");
        replica_gain = value("replica_gain");
        replica_gain_slope = value("replica_gain_slope");
        replica_code = value("replica_code");
        replica_offset = value("replica_offset");
        divider_step = value("divider_step");
        divider_threshold = value("divider_threshold");
        comparator_kick = value("comparator_kick");
        comparator_offset = value("comparator_offset");
        for (int k = 0; k < 32; k++) begin
            gm_table[k] = value($sformatf("gm_%0d", k));
            gm2_table[k] = value($sformatf("gm2_%0d", k));
            gm3_table[k] = value($sformatf("gm3_%0d", k));
        end
        loaded = 1'b1;

        // fixed time step for every state equation
        forever begin
            #(time_step * 0.5e9) tick = 1'b1;
            #(time_step * 0.5e9) tick = 1'b0;
        end
    end

    // detector charge and leakage
    real collected_fc = 0.0;
    real leakage = 0.0;

    task hit(input real charge_fc);
        collected_fc = collected_fc + charge_fc;
    endtask

    task leak(input real current);
        leakage = current;
    endtask

    // calibration logic, unchanged
    logic cmp;
    logic csa_hold, compare, strobe, rep_reset, chop;
    logic [10:0] out_vector;

    cal_sar calibration (
        .in_vector ({clk, rst_n, cmp}),
        .out_vector(out_vector)
    );

    assign {done, csa_hold, compare, strobe, rep_reset, chop, code} = out_vector;

    // the dac: one ota unit's transconductance at the code in use, and the replica's gain there
    real gm, gm2, gm3, replica_gain_here;

    always @(code, loaded) begin
        if (!loaded || $isunknown(code)) begin
            gm = 0.0;
            gm2 = 0.0;
            gm3 = 0.0;
            replica_gain_here = 0.0;
        end else begin
            gm = gm_table[code];
            gm2 = gm2_table[code];
            gm3 = gm3_table[code];
            replica_gain_here = replica_gain + replica_gain_slope * (code - replica_code);
        end
    end

    // signal path
    real csa_out, reset_flow, pole_zero_flow;

    charge_amplifier amplifier (
        .tick             (tick),
        .time_step        (time_step),
        .collected_fc     (collected_fc),
        .leakage          (leakage),
        .hold             (csa_hold === 1'b1),
        .gain             (csa_gain),
        .rise             (csa_rise),
        .ceiling          (csa_ceiling),
        .reset_current    (reset_current),
        .reset_slope      (reset_slope),
        .follower_current (follower_current),
        .pole_zero_ratio  (pole_zero_ratio),
        .clamp_level      (clamp_level),
        .clamp_conductance(clamp_conductance),
        .servo_rate       (servo_rate),
        .servo_current    (servo_current),
        .servo_slope      (servo_slope),
        .servo_offset     (servo_offset),
        .reset_flow       (reset_flow),
        .pole_zero_flow   (pole_zero_flow),
        .out              (csa_out)
    );

    shaper filter (
        .tick        (tick),
        .time_step   (time_step),
        .in          (csa_out),
        .pole_zero   (pole_zero_flow),
        .units       (shaper_units),
        .gm          (gm),
        .gm2         (gm2),
        .gm3         (gm3),
        .c_hp        (c_hp),
        .c_hp_node   (c_hp_node),
        .c_lp1       (c_lp1),
        .c_out       (c_out),
        .lag         (lowpass_lag),
        .out         (out)
    );

    // calibration path
    real integrated;

    replica integrator (
        .tick        (tick),
        .time_step   (time_step),
        .rep_reset   (rep_reset !== 1'b0),
        .chop        (chop === 1'b1),
        .strobe      (strobe === 1'b1),
        .gm          (gm),
        .gm2         (gm2),
        .gm3         (gm3),
        .gain        (replica_gain_here),
        .step        (divider_step),
        .offset      (replica_offset),
        .c_rep       (c_rep),
        .integrated  (integrated)
    );

    comparator decision (
        .compare     (compare),
        .integrated  (integrated),
        .threshold   (divider_threshold),
        .kick        (comparator_kick),
        .offset      (comparator_offset),
        .cmp         (cmp)
    );

    // a diverging state stops the run, so that no NaN is ever printed as a peak
    function automatic bit finite(input real x);
        return x - x == 0.0;
    endfunction

    always @(posedge tick)
        if (!finite(csa_out) || !finite(out) || !finite(integrated))
            $fatal(1, "%s: a state is not finite at %.1f ns", PARAMETERS, $realtime);

endmodule
