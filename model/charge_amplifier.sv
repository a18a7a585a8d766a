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
    input  real  clamp_level,
    input  real  clamp_conductance,
    input  real  servo_rate,
    input  real  servo_current,
    input  real  servo_slope,
    output real  reset_flow,
    output real  out
);

    // feedback is the voltage on Cf (csa_out above in), and gain is 1/Cf
    real counted_fc = 0.0;
    real feedback = 0.0;
    real servo = 0.0;

    initial begin
        out = 0.0;
        reset_flow = 0.0;
    end

    // weak-inversion reset: saturates at I0 forward, grows exponentially in reverse
    function automatic real reset(input real v);
        return reset_current * (1.0 - $exp(-v / reset_slope));
    endfunction

    function automatic real clamp(input real v);
        return v > clamp_level ? clamp_conductance * (v - clamp_level) : 0.0;
    endfunction

    // class-AB output: PMOS source minus NMOS sink, both in weak inversion
    function automatic real servo_output(input real u);
        return servo_current * ($exp(u / servo_slope) - $exp(-u / servo_slope));
    endfunction

    // hold drains Cf fully and parks the servo's integrator at zero
    always @(posedge tick) begin
        real drained, next;
        drained = reset(feedback) + clamp(feedback) + servo_output(servo);
        if (hold) begin
            feedback <= 0.0;
            servo <= 0.0;
        end else begin
            feedback <= feedback + gain * ((collected_fc - counted_fc) * 1e-15 + time_step * (leakage - drained));
            servo <= servo + time_step * servo_rate * feedback;
        end
        counted_fc <= collected_fc;
        reset_flow <= hold ? 0.0 : reset(feedback);

        // the output follows Cf through the loop's pole and stops at the folded stage's ceiling
        next = out + time_step * (feedback - out) / rise;
        out <= next > ceiling ? ceiling : next;
    end

endmodule
