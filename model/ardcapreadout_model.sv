// ============================================================================
// ardcapreadout_model.sv  Real-number model of the readout macro
// ============================================================================
// SNS carries the sensor capacitance from EXC to SNS in farads, because a
// real net cannot carry charge both ways. The bench sensor's strays and
// leakage are parameters. OTA figures, capacitors, charges and offsets come
// from plusargs, which the model bench and the records take from block
// benches at their corner. The defaults are round typical values with no
// error of the converters or of the amplifier's gain.

`timescale 1ns / 1ps

module ardcapreadout_model #(
    parameter real CP1        = 20.0e-12,  // EXC to ground, F (EXC is driven)
    parameter real CP2        = 20.0e-12,  // SNS to ground, F
    parameter real GP         = 1.0e-9,    // shunt leakage across Cx, S
    parameter real POR_TRIP   = 1.3,       // VDDD level that releases the reset, V
    parameter real POR_DELAY  = 2500.0,    // release after the trip, ns
    parameter real BIAS_DELAY = 1100.0     // bias start-up after BIASEN, ns
) (
    input  real        VDDA, VDDD, VSSA, VSSD, VREF,
    input  logic       CLK, ACT,
    input  logic [1:0] CF,
    input  logic [4:0] C0,
    output real        EXC,
    input  real        SNS,
    output real        OUT,
    output logic       VALID, READY, CHOP
);

    localparam int CREF_UNITS = 31;

    // ------------------------------------------------------------------------
    // Parameters from plusargs
    // ------------------------------------------------------------------------

    // The Cf of a converter follows the element it holds, because its step
    // error at the block bench depends on the island's load. cf_unit_pf is
    // the kit's value, which the transfer equation takes.

    real ota_gain_db           = 100.0;
    real ota_ugb_mhz           = 0.35;
    real ota_offset_mv         = 0.0;
    real ota_slew_v_per_us     = 0.05;
    real out_low_v             = 0.25;
    real out_high_v            = 1.37;
    real cf_unit_pf            = 4.0;
    real cf_unit_sensor_pf     = 4.0;
    real cf_unit_reference_pf  = 4.0;
    real cf_across_a_pf        = 0.0;
    real cf_across_b_pf        = 0.0;
    real rst_charge_sensor_fc  = 0.0;
    real rst_charge_reference_fc = 0.0;
    real cref_unit_pf          = 0.25;
    real cs_pf                 = 6.0;
    real cfb_pf                = 3.0;
    real coff_pf               = 0.75;
    real out_offset_mv         = 0.0;
    real cp_sensor_pf          = 0.3;
    real cp_reference_pf       = 0.3;
    real cp_sumd_pf            = 0.3;
    real exc_delay_ns          = 50.0;
    real noise_ff              = 1.5;
    int  noise_on              = 1;
    int  seed                  = 1;

    real ota_gain, ota_offset, ugb_hz;

    initial begin
        void'($value$plusargs("ota_gain_db=%f",             ota_gain_db));
        void'($value$plusargs("ota_ugb_mhz=%f",             ota_ugb_mhz));
        void'($value$plusargs("ota_offset_mv=%f",           ota_offset_mv));
        void'($value$plusargs("ota_slew_v_per_us=%f",       ota_slew_v_per_us));
        void'($value$plusargs("out_low_v=%f",               out_low_v));
        void'($value$plusargs("out_high_v=%f",              out_high_v));
        void'($value$plusargs("cf_unit_pf=%f",              cf_unit_pf));
        void'($value$plusargs("cf_unit_sensor_pf=%f",       cf_unit_sensor_pf));
        void'($value$plusargs("cf_unit_reference_pf=%f",    cf_unit_reference_pf));
        void'($value$plusargs("cf_across_a_pf=%f",          cf_across_a_pf));
        void'($value$plusargs("cf_across_b_pf=%f",          cf_across_b_pf));
        void'($value$plusargs("rst_charge_sensor_fc=%f",    rst_charge_sensor_fc));
        void'($value$plusargs("rst_charge_reference_fc=%f", rst_charge_reference_fc));
        void'($value$plusargs("cref_unit_pf=%f",            cref_unit_pf));
        void'($value$plusargs("cs_pf=%f",                   cs_pf));
        void'($value$plusargs("cfb_pf=%f",                  cfb_pf));
        void'($value$plusargs("coff_pf=%f",                 coff_pf));
        void'($value$plusargs("out_offset_mv=%f",           out_offset_mv));
        void'($value$plusargs("cp_sensor_pf=%f",            cp_sensor_pf));
        void'($value$plusargs("cp_reference_pf=%f",         cp_reference_pf));
        void'($value$plusargs("cp_sumd_pf=%f",              cp_sumd_pf));
        void'($value$plusargs("exc_delay_ns=%f",            exc_delay_ns));
        void'($value$plusargs("noise_ff=%f",                noise_ff));
        void'($value$plusargs("noise=%d",                   noise_on));
        void'($value$plusargs("seed=%d",                    seed));
        ota_gain   = 10.0 ** (ota_gain_db / 20.0);
        ota_offset = ota_offset_mv * 1.0e-3;
        ugb_hz     = ota_ugb_mhz * 1.0e6;
    end

    // ------------------------------------------------------------------------
    // Power-on reset and sequencer
    // ------------------------------------------------------------------------

    logic       por_n;
    logic       az, rst, exc, xa, xb, bias_en;
    logic [3:1] cfs;
    logic [4:0] c0s;

    // The reset is asserted 1 ns into the run, because a change from x to 0
    // at time zero may come before the sequencer waits for it.
    initial begin
        por_n = 1'bx;
        #1 por_n = 1'b0;
        forever begin
            wait (VDDD > POR_TRIP);
            #(POR_DELAY);
            if (VDDD > POR_TRIP) por_n = 1'b1;
            wait (VDDD <= POR_TRIP);
            por_n = 1'b0;
        end
    end

    sequencer sequencer (
        .clk     (CLK),
        .por_n   (por_n),
        .act     (ACT),
        .cf      (CF),
        .c0      (C0),
        .az      (az),
        .rst     (rst),
        .exc     (exc),
        .xa      (xa),
        .xb      (xb),
        .bias_en (bias_en),
        .cfs     (cfs),
        .c0s     (c0s),
        .chop    (CHOP),
        .valid   (VALID),
        .ready   (READY)
    );

    // ------------------------------------------------------------------------
    // Bias and excitation timing
    // ------------------------------------------------------------------------
    // The excitation steps a short delay after the sequencer's edge, so that
    // RST is open first; it returns at once.

    logic bias_up = 1'b0;
    logic exc_late = 1'b0;

    always @(bias_en)
        if (bias_en) bias_up <= #(BIAS_DELAY) bias_en;
        else         bias_up <= 1'b0;

    always @(exc)
        if (exc) exc_late <= #(exc_delay_ns) exc;
        else     exc_late <= 1'b0;

    wire analog_on = bias_up && bias_en;

    // ------------------------------------------------------------------------
    // Capacitors selected by the codes
    // ------------------------------------------------------------------------

    real cf_a, cf_sensor, cf_reference, cref, cref_idle, cs, cfb, coff;
    real vexc, vrexc, voff;
    int  cf_steps;

    assign cf_steps     = 1 + cfs[1] + cfs[2] + cfs[3];
    assign cf_a         = cf_unit_pf * 1.0e-12 * cf_steps;
    assign cf_sensor    = cf_unit_sensor_pf * 1.0e-12 * cf_steps;
    assign cf_reference = cf_unit_reference_pf * 1.0e-12 * cf_steps;
    assign cref         = cref_unit_pf * 1.0e-12 * c0s;
    assign cref_idle    = cref_unit_pf * 1.0e-12 * (CREF_UNITS - c0s);
    assign cs           = cs_pf * 1.0e-12;
    assign cfb          = cfb_pf * 1.0e-12;
    assign coff         = coff_pf * 1.0e-12;

    assign vexc  = exc_late ? VREF : VSSA;
    assign vrexc = exc_late ? VSSA : VREF;
    assign voff  = exc_late ? VREF : VSSA;

    assign EXC = vexc;

    // ------------------------------------------------------------------------
    // Crossbar
    // ------------------------------------------------------------------------
    // XA puts the sensor on converter A and the reference on B, XB the other
    // way round. The idle reference units stay on RSNS with their far plates
    // at VREF, so they count as stray on the reference's island.

    real cin_a, vfar_a, cp_a, gleak_a, cf_eff_a, charge_a;
    real cin_b, vfar_b, cp_b, gleak_b, cf_eff_b, charge_b;
    real cp_sensor, cp_reference;

    assign cp_sensor    = cp_sensor_pf * 1.0e-12;
    assign cp_reference = cp_reference_pf * 1.0e-12;

    assign cin_a    = xa ? SNS             : xb ? cref                    : 0.0;
    assign vfar_a   = xa ? vexc            : xb ? vrexc                   : VREF;
    assign cp_a     = xa ? CP2 + cp_sensor : xb ? cref_idle + cp_reference : cp_sensor;
    assign gleak_a  = xa ? GP              : 0.0;
    assign cf_eff_a = (xa ? cf_sensor : cf_reference) + cf_across_a_pf * 1.0e-12;
    assign charge_a = (xa ? rst_charge_sensor_fc : rst_charge_reference_fc) * 1.0e-15;

    assign cin_b    = xb ? SNS             : xa ? cref                    : 0.0;
    assign vfar_b   = xb ? vexc            : xa ? vrexc                   : VREF;
    assign cp_b     = xb ? CP2 + cp_sensor : xa ? cref_idle + cp_reference : cp_sensor;
    assign gleak_b  = xb ? GP              : 0.0;
    assign cf_eff_b = (xb ? cf_sensor : cf_reference) + cf_across_b_pf * 1.0e-12;
    assign charge_b = (xb ? rst_charge_sensor_fc : rst_charge_reference_fc) * 1.0e-15;

    // ------------------------------------------------------------------------
    // Converters and difference amplifier
    // ------------------------------------------------------------------------

    real out_a, out_b, sum_a, sum_b, sum_d;
    real noise_v = 0.0;

    cv_converter_model converter_a (
        .enable (analog_on), .rst (rst), .vref (VREF), .vss (VSSA),
        .cin (cin_a), .vfar (vfar_a), .cp (cp_a), .gleak (gleak_a),
        .cf (cf_eff_a), .charge (charge_a),
        .gain (ota_gain), .offset (ota_offset), .ugb_hz (ugb_hz),
        .slew_v_per_us (ota_slew_v_per_us), .out_low (out_low_v), .out_high (out_high_v),
        .out (out_a), .vsum (sum_a)
    );

    cv_converter_model converter_b (
        .enable (analog_on), .rst (rst), .vref (VREF), .vss (VSSA),
        .cin (cin_b), .vfar (vfar_b), .cp (cp_b), .gleak (gleak_b),
        .cf (cf_eff_b), .charge (charge_b),
        .gain (ota_gain), .offset (ota_offset), .ugb_hz (ugb_hz),
        .slew_v_per_us (ota_slew_v_per_us), .out_low (out_low_v), .out_high (out_high_v),
        .out (out_b), .vsum (sum_b)
    );

    diff_amp_model amplifier (
        .enable (analog_on), .az (az), .vref (VREF), .vss (VSSA),
        .ina (out_a), .inb (out_b), .voff (voff),
        .cs (cs), .cfb (cfb), .coff (coff), .cp (cp_sumd_pf * 1.0e-12),
        .gain (ota_gain), .offset (ota_offset), .shift (out_offset_mv * 1.0e-3), .noise (noise_v),
        .ugb_hz (ugb_hz), .slew_v_per_us (ota_slew_v_per_us),
        .out_low (out_low_v), .out_high (out_high_v),
        .out (OUT), .vsum (sum_d)
    );

    // ------------------------------------------------------------------------
    // Expected output and noise
    // ------------------------------------------------------------------------
    // A reading holds both converters and the amplifier, so its rms is the
    // pair-averaged figure times sqrt(2). One value is drawn when AZ opens
    // and holds to the end of the reading.

    real gain_v_per_f, expected_out, noise_rms_v;

    assign gain_v_per_f = cs / cfb * VREF / cf_a;
    assign expected_out = VREF * (1.0 - coff / cfb) + gain_v_per_f * (SNS - cref);
    assign noise_rms_v  = noise_ff * 1.0e-15 * $sqrt(2.0) * gain_v_per_f;

    always @(negedge az)
        if (noise_on != 0 && analog_on)
            noise_v = noise_rms_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
        else
            noise_v = 0.0;

    // ------------------------------------------------------------------------
    // Held sample
    // ------------------------------------------------------------------------
    // OUT is settled while VALID is high; sample_out is OUT as VALID falls.

    real sample_out   = 0.0;
    int  sample_count = 0;

    always @(negedge VALID) begin
        sample_out = OUT;
        sample_count++;
    end

endmodule
