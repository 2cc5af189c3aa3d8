// ============================================================================
// ota_model.sv            Settling and output swing of the class-AB OTA
// ============================================================================
// The loop around the OTA sets the level it settles to (target). Settling is
// first order at the closed loop's pole, beta times the unity-gain frequency
// (Razavi, Design of Analog CMOS Integrated Circuits, first edition,
// section 12.3, switched-capacitor amplifiers). The non-dominant pole only
// shapes the first microseconds of a step and is not modelled, because
// every sample is taken tens of time constants later. The slope is bounded
// by the slew rate, and the output is clipped to the swing that the block
// bench measured.

`timescale 1ns / 1ps

module ota_model #(
    parameter real STEP = 10.0           // update interval, ns
) (
    input  logic enable,
    input  real  target,
    input  real  beta,
    input  real  ugb_hz,
    input  real  slew_v_per_us,
    input  real  out_low,
    input  real  out_high,
    input  real  vss,
    output real  out
);

    localparam real PI = 3.14159265358979;

    real level = 0.0;
    real goal;
    real tau_ns;
    real move;
    real limit;

    assign out = level;

    // ------------------------------------------------------------------------
    // Swing
    // ------------------------------------------------------------------------

    function automatic real clip(input real value, input real low, input real high);
        if (value < low)  return low;
        if (value > high) return high;
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Settling
    // ------------------------------------------------------------------------

    always #(STEP) begin
        if (!enable) begin
            level = vss;
        end else begin
            goal   = clip(target, out_low, out_high);
            tau_ns = 1.0e9 / (2.0 * PI * beta * ugb_hz);
            move   = (goal - level) * (1.0 - $exp(-STEP / tau_ns));
            limit  = slew_v_per_us * STEP * 1.0e-3;
            if (move >  limit) move =  limit;
            if (move < -limit) move = -limit;
            level = level + move;
        end
    end

endmodule
