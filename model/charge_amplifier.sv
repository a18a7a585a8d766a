`timescale 1ns / 1ps

module charge_amplifier (
    input  logic tick,
    input  real  time_step,
    input  real  collected_fc,
    input  real  leakage,
    input  logic hold,
    input  real  gain,
    input  real  rise,
    input  real  ceiling,
    input  real  reset_current,
    input  real  reset_slope,
    input  real  follower_current,
    input  real  pole_zero_ratio,
    input  real  clamp_level,
    input  real  clamp_conductance,
    input  real  servo_rate,
    input  real  servo_current,
    input  real  servo_slope,
    input  real  servo_offset,
    output real  reset_flow,
    output real  pole_zero_flow,
    output real  out
);

    // feedback is the voltage on Cf (csa_out above in) and gain is 1/Cf. the servo's two
    // integrators drive its source and its sink, each from its rail (zero) upwards
    real counted_fc = 0.0;
    real feedback = 0.0;
    real sourcing = 0.0, sinking = 0.0;
    bit  started = 1'b0;

    initial begin
        out = 0.0;
        reset_flow = 0.0;
        pole_zero_flow = 0.0;
    end

    function automatic real max(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // one reset unit: I0 exp(v/nUT) from the follower's node, less the sink's I0. the follower
    // feeds the reset and its pole-zero copies, so the unit's current stops at its share of the
    // follower's bias. a negative slope is a reset that saturates forward instead.
    function automatic real reset(input real v);
        real exponent, limit;
        exponent = v / reset_slope;
        if (reset_slope > 0.0 && follower_current > 0.0) begin
            limit = $ln(follower_current / ((1.0 + pole_zero_ratio) * reset_current));
            if (exponent > limit)
                exponent = limit;
        end
        if (exponent > 700.0)
            exponent = 700.0;
        return (reset_slope > 0.0 ? 1.0 : -1.0) * reset_current * ($exp(exponent) - 1.0);
    endfunction

    function automatic real clamp(input real v);
        return v > clamp_level ? clamp_conductance * (v - clamp_level) : 0.0;
    endfunction

    // class-AB output: a weak-inversion source that drains Cf minus a sink that charges it, each
    // off at its rail
    function automatic real servo_output(input real source, input real sink);
        return servo_current * (($exp(source / servo_slope) - 1.0) - ($exp(sink / servo_slope) - 1.0));
    endfunction

    function automatic real standing_reset(input real current);
        if (reset_slope > 0.0 && current > -reset_current)
            return reset_slope * $ln(1.0 + current / reset_current);
        if (reset_slope < 0.0 && current < reset_current)
            return reset_slope * $ln(1.0 - current / reset_current);
        return current > 0.0 ? ceiling : -ceiling;
    endfunction

    // the run starts at the operating point with the leakage of the first tick. the reset carries
    // it at a standing csa_out, or with a servo csa_out stands at the servo's offset and the servo
    // takes the rest
    always @(posedge tick) begin
        real drained, next, standing, rest;
        if (!started) begin
            started = 1'b1;
            standing = standing_reset(leakage);
            if (servo_rate > 0.0 && servo_current > 0.0 && $abs(standing) > servo_offset) begin
                standing = standing > 0.0 ? servo_offset : -servo_offset;
                rest = leakage - reset(standing);
                if (rest > 0.0)
                    sourcing = servo_slope * $ln(1.0 + rest / servo_current);
                else
                    sinking = servo_slope * $ln(1.0 - rest / servo_current);
            end
            feedback = standing;
            out = standing > ceiling ? ceiling : standing;
        end

        // hold drains Cf, and the servo keeps its state since csa_out sits at rest
        drained = reset(out) + clamp(out) + servo_output(sourcing, sinking);
        if (hold)
            feedback <= 0.0;
        else
            feedback <= feedback + gain * ((collected_fc - counted_fc) * 1e-15 + time_step * (leakage - drained));
        sourcing <= max(0.0, sourcing + time_step * servo_rate * (out - servo_offset));
        sinking <= max(0.0, sinking - time_step * servo_rate * (out + servo_offset));
        counted_fc <= collected_fc;
        reset_flow <= reset(out);
        pole_zero_flow <= pole_zero_ratio * reset(out);

        // csa_out follows Cf through the loop's pole and stops at the folded stage's ceiling
        next = out + time_step * (feedback - out) / rise;
        out <= next > ceiling ? ceiling : next;
    end

endmodule
