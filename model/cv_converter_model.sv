// ============================================================================
// cv_converter_model.sv   Charge amplifier of one C-V converter
// ============================================================================
// The summing island (SUM, the crossbar and the element's own plate) keeps
// its charge from the moment RST opens. With the OTA's finite gain A and
// offset Vos the output obeys
//
//   Cf (Vsum - Vout) + Cin (Vsum - Vfar) + Cp Vsum = Q
//   Vout = VREF + A (VREF + Vos - Vsum)
//
// so a step dVfar of the element's far plate moves the output by
// -(Cin/Cf) dVfar / (1 + 1/(A beta)), beta = Cf/(Cf + Cin + Cp) (Razavi,
// Design of Analog CMOS Integrated Circuits, first edition, section 12.3.2,
// the noninverting switched-capacitor amplifier and its finite-gain error).
// While RST is closed the OTA is a follower at VREF + Vos A/(1 + A), which
// the difference amplifier takes as the reset level, so the offset cancels
// (Enz and Temes, Circuit Techniques for Reducing the Effects of Op-Amp
// Imperfections, the section on correlated double sampling). The charge
// that the RST switch leaves on the island as it opens moves the output by
// -charge/Cf after the difference amplifier has taken the reset level. The
// sensor's shunt leakage adds Gp (Vfar - Vsum) to the island charge over
// time. Vsum there is the summing node as the OTA's output actually stands,
// so a step lifts it by Cin dVfar / (Cf + Cin + Cp) until the output has
// slewed, and Gp takes charge from the island meanwhile.

`timescale 1ns / 1ps

module cv_converter_model (
    input  logic enable,
    input  logic rst,
    input  real  vref,
    input  real  vss,
    input  real  cin,                  // element between the far plate and SUM, F
    input  real  vfar,                 // far-plate drive of the element, V
    input  real  cp,                   // island capacitance to ground, F
    input  real  gleak,                // leakage from the far plate to SUM, S
    input  real  cf,                   // feedback capacitor, F
    input  real  charge,               // left on the island as RST opens, C
    input  real  gain,                 // OTA DC gain, V/V
    input  real  offset,               // OTA input offset, V
    input  real  ugb_hz,
    input  real  slew_v_per_us,
    input  real  out_low,
    input  real  out_high,
    output real  out,
    output real  vsum
);

    real island    = 0.0;              // charge on the island's plates, C
    real target    = 0.0;
    real beta      = 1.0;
    real last_time = 0.0;
    bit  open      = 1'b0;

    // ------------------------------------------------------------------------
    // Leakage integral
    // ------------------------------------------------------------------------
    // The leakage current is taken as constant over each interval and its
    // charge is added before every update. While RST is closed the switch
    // takes that charge instead.

    task automatic leak;
        real now;
        now = $realtime;
        if (open) island = island + gleak * (vfar - vsum) * (now - last_time) * 1.0e-9;
        last_time = now;
    endtask

    // ------------------------------------------------------------------------
    // Island charge and closed-loop level
    // ------------------------------------------------------------------------

    task automatic update;
        real ctotal;
        leak();
        ctotal = cf + cin + cp;
        if (rst || !enable) begin
            target = vref + offset * gain / (1.0 + gain);
            vsum   = target;
            island = (cin + cp) * vsum - cin * vfar;
            beta   = 1.0;
        end else begin
            if (!open) island = island + charge;
            target = (ctotal * (vref * (1.0 + 1.0 / gain) + offset) - island - cin * vfar)
                     / (cf + ctotal / gain);
            vsum   = (island + cin * vfar + cf * out) / ctotal;
            beta   = cf / ctotal;
        end
        open = enable && !rst;
    endtask

    always @(rst, vfar, cin, cp, cf, gain, offset, vref, enable) update();

    // Keeps the leakage integral running between phase events, finely enough
    // to follow the summing node while the output slews
    always #(250.0) if (open && gleak > 0.0) update();

    ota_model amplifier (
        .enable        (enable),
        .target        (target),
        .beta          (beta),
        .ugb_hz        (ugb_hz),
        .slew_v_per_us (slew_v_per_us),
        .out_low       (out_low),
        .out_high      (out_high),
        .vss           (vss),
        .out           (out)
    );

endmodule
