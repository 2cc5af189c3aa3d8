// ============================================================================
// diff_amp_model.sv       Offset-compensated SC difference amplifier
// ============================================================================
// While AZ is closed the OTA is a follower, so SUMD sits at VREF + Vos and
// Cs stores each converter's reset level against it. Cfb's far plate (FB) is
// held at VREF meanwhile. When AZ opens the island on SUMD keeps its charge
// and FB moves to OUT, so with the OTA's finite gain A
//
//   Cs (Vsumd - Vina) + Cs (Vsumd - Vinb) + Cfb (Vsumd - Vout)
//     + Coff (Vsumd - Voff) + Cpd Vsumd = Q
//   Vout = VREF + A (VREF + Vos - Vsumd)
//
// which gives OUT = VREF (1 - Coff/Cfb) + (Cs/Cfb) (dVina + dVinb) scaled by
// 1/(1 + 1/(A beta)), beta = Cfb/(2 Cs + Cfb + Coff + Cpd) (Enz and Temes,
// Circuit Techniques for Reducing the Effects of Op-Amp Imperfections, the
// section on autozeroing; Razavi, Design of Analog CMOS Integrated
// Circuits, first edition, section 12.3.2). The output offset that is left
// after the auto-zero (shift) and a noise sample, drawn once for each
// reading, add to the amplified level.

`timescale 1ns / 1ps

module diff_amp_model (
    input  logic enable,
    input  logic az,
    input  real  vref,
    input  real  vss,
    input  real  ina,
    input  real  inb,
    input  real  voff,                 // far-plate drive of Coff, V
    input  real  cs,
    input  real  cfb,
    input  real  coff,
    input  real  cp,                   // SUMD to ground, F
    input  real  gain,
    input  real  offset,
    input  real  shift,                // output offset left after the auto-zero, V
    input  real  noise,                // output noise of this reading, V
    input  real  ugb_hz,
    input  real  slew_v_per_us,
    input  real  out_low,
    input  real  out_high,
    output real  out,
    output real  vsum
);

    real island = 0.0;
    real target = 0.0;
    real beta   = 1.0;

    // ------------------------------------------------------------------------
    // Island charge and closed-loop level
    // ------------------------------------------------------------------------

    always @(az, ina, inb, voff, cs, cfb, coff, cp, gain, offset, vref, shift, noise, enable) begin : level
        real ctotal;
        ctotal = 2.0 * cs + cfb + coff + cp;
        if (az || !enable) begin
            target = vref + offset * gain / (1.0 + gain);
            vsum   = target;
            island = ctotal * vsum - cs * (ina + inb) - cfb * vref - coff * voff;
            beta   = 1.0;
        end else begin
            target = (ctotal * (vref * (1.0 + 1.0 / gain) + offset) - island
                      - cs * (ina + inb) - coff * voff) / (cfb + ctotal / gain);
            vsum   = vref + offset - (target - vref) / gain;
            target = target + shift + noise;
            beta   = cfb / ctotal;
        end
    end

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
