// ============================================================================
// model_transfer_tb.sv    Transfer stimulus of the macro on the model
// ============================================================================
// Same stimulus as bench/transfer.sp with bench/environment.spice. The held
// samples go to a file with the columns of the transistor bench's
// transfer.dat, each column as a time and value pair, so one analysis reads
// both.

`timescale 1ns / 1ps

module model_transfer_tb;

    localparam real TCLK      = 7812.5;
    localparam real TPERIOD   = 16 * TCLK;
    localparam real TACT      = 20.0e3;
    localparam real TEDGE     = 10.0;
    localparam real TPAIR0    = 328.1e3;
    localparam real TSTOP     = TPAIR0 + 10 * TPERIOD;
    localparam real CX0       = 5.0e-12;
    localparam real CSTEP     = 1.0e-12;
    localparam real ADC_DELAY = 2.0;
    localparam real ADC_TAU   = 10.0;       // 1 kohm into 10 pF, ns
    localparam real ADC_STEP  = 2.0;

    real  vdd  = 1.8;
    real  vref = 0.9;
    real  vdda, vddd, vref_pin;
    real  exc, out;
    real  sns  = CX0;
    real  dc   = 0.0;
    logic clk  = 1'b0;
    logic act  = 1'b0;
    logic valid, ready, chop;

    string path = "transfer.dat";
    int    file;
    int    samples = 0;
    int    unknowns = 0;

    ardcapreadout_model dut (
        .VDDA (vdda), .VDDD (vddd), .VSSA (0.0), .VSSD (0.0), .VREF (vref_pin),
        .CLK  (clk),  .ACT  (act),  .CF   (2'd3), .C0  (5'd20),
        .EXC  (exc),  .SNS  (sns),  .OUT  (out),
        .VALID (valid), .READY (ready), .CHOP (chop)
    );

    // ------------------------------------------------------------------------
    // Supplies, clock, ACT and the sensor steps
    // ------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("vdd=%f",  vdd));
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("out=%s",  path));
        vdda     = vdd;
        vddd     = vdd;
        vref_pin = vref;
    end

    always #(TCLK / 2) clk = ~clk;

    initial #(TACT + TEDGE / 2) act = 1'b1;

    // Each step lands in a reset phase, as in the deck
    initial begin
        #(TPAIR0);
        for (int step = 1; step <= 4; step++) begin
            #(2 * TPERIOD + (step == 1 ? TEDGE / 2 : 0.0));
            dc  = step;
            sns = CX0 + step * CSTEP;
        end
    end

    // ------------------------------------------------------------------------
    // ADC: 10 pF behind 1 kohm while VALID, emptied in between
    // ------------------------------------------------------------------------

    logic valid_adc = 1'b0;
    real  adc  = 0.0;
    real  held = 0.0;

    always @(valid) valid_adc <= #(ADC_DELAY) valid;

    always #(ADC_STEP)
        if (valid_adc) adc = adc + (out - adc) * (1.0 - $exp(-ADC_STEP / ADC_TAU));

    // ------------------------------------------------------------------------
    // Columns
    // ------------------------------------------------------------------------
    // A row at every rising CLK edge traces the run; the rows on either side
    // of the ADC switch's falling edge carry the held sample. Both probes of
    // the deck hold the last sample here, since the model has no
    // nanosecond-scale kick.

    task automatic row(input real level);
        real t;
        t = $realtime * 1.0e-9;
        $fdisplay(file, "%.12e %.6e %.12e %.6e %.12e %.6e %.12e %.9e %.12e %.6e %.12e %.9e %.12e %.9e",
                  t, level, t, chop * vdd, t, ready * vdd, t, adc, t, dc, t, held, t, held);
    endtask

    initial begin
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
    end

    always @(posedge clk) if (!valid_adc) row(0.0);

    always @(valid_adc)
        if (valid_adc) begin
            row(0.0);
            row(vdd);
        end else begin
            held = adc;
            row(vdd);
            samples++;
            $display("model_sample %0d t_us %.4f chop %0d ready %0d dc %.0f adc_v %.6f expected_v %.6f",
                     samples, $realtime * 1.0e-3, chop, ready, dc, adc, dut.expected_out);
            #0.001 row(0.0);
            adc = 0.0;
        end

    always @(posedge clk)
        if (act && (^{valid, ready, chop}) === 1'bx) unknowns++;

    // ------------------------------------------------------------------------
    // End of run
    // ------------------------------------------------------------------------

    initial begin
        #(TSTOP);
        $fclose(file);
        $display("model_samples = %0d", samples);
        $display("model_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
