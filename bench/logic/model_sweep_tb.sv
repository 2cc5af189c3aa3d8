// ============================================================================
// model_sweep_tb.sv       Code and sensor sweeps on the model
// ============================================================================
// Reads lines "CF C0 CX_PF PERIODS" from +points=FILE and holds each line
// for that many periods after READY. Every period's sample is printed with
// both converter outputs, so one bench serves the swing, transfer and noise
// records.

`timescale 1ns / 1ps

module model_sweep_tb;

    localparam real TCLK  = 7812.5;
    localparam real TACT  = 20.0e3;
    localparam real TEDGE = 10.0;

    real  vdd  = 1.8;
    real  vref = 0.9;
    real  vdda, vddd, vref_pin;
    real  exc, out;
    real  sns  = 5.0e-12;
    logic clk  = 1'b0;
    logic act  = 1'b0;
    logic [1:0] cf = 2'd3;
    logic [4:0] c0 = 5'd20;
    logic valid, ready, chop;

    string path = "points.txt";
    int    file;
    int    point = 0;
    int    samples = 0;
    int    code_cf, code_c0, periods, waited;
    real   cx_pf;

    ardcapreadout_model dut (
        .VDDA (vdda), .VDDD (vddd), .VSSA (0.0), .VSSD (0.0), .VREF (vref_pin),
        .CLK  (clk),  .ACT  (act),  .CF   (cf),  .C0   (c0),
        .EXC  (exc),  .SNS  (sns),  .OUT  (out),
        .VALID (valid), .READY (ready), .CHOP (chop)
    );

    // ------------------------------------------------------------------------
    // Supplies, clock and ACT
    // ------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("vdd=%f",    vdd));
        void'($value$plusargs("vref=%f",   vref));
        void'($value$plusargs("points=%s", path));
        vdda     = vdd;
        vddd     = vdd;
        vref_pin = vref;
    end

    always #(TCLK / 2) clk = ~clk;

    initial #(TACT + TEDGE / 2) act = 1'b1;

    // ------------------------------------------------------------------------
    // Points
    // ------------------------------------------------------------------------
    // Codes change after VALID falls. The sequencer loads them at edge 2 of
    // a pair's first period (rtl/sequencer.sv, code capture), so a point
    // whose codes differ from the sequencer's loaded ones waits, period by
    // period, until it holds them, and fails after two pairs. No sample
    // is then taken across a code change. The sensor value changes 100 ns
    // after RST closes on the next edge 1, so its charge goes through the
    // closed switch as in the transistor bench.

    initial begin
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot read %s", path);
        wait (ready === 1'b1);
        @(negedge valid);
        while ($fscanf(file, "%d %d %f %d\n", code_cf, code_c0, cx_pf, periods) == 4) begin
            point++;
            cf = code_cf;
            c0 = code_c0;
            waited = 0;
            while ({dut.sequencer.cf_code, dut.sequencer.c0_code} !== {cf, c0}) begin
                @(negedge valid);
                waited++;
                if (waited > 4)
                    $fatal(1, "point %0d: CF %0d and C0 %0d not loaded after %0d periods",
                           point, code_cf, code_c0, waited);
            end
            @(posedge dut.rst);
            #100 sns = cx_pf * 1.0e-12;
            repeat (periods) begin
                @(negedge valid);
                samples++;
                $display("sweep_sample %0d %0d %0d %.4f %0d %.9f %.9f %.9f %.9f",
                         point, code_cf, code_c0, cx_pf, chop, dut.out_a, dut.out_b, out, dut.expected_out);
            end
        end
        if (!$feof(file)) $fatal(1, "%s: line %0d is not CF C0 CX_PF PERIODS", path, point + 1);
        $display("sweep_points = %0d", point);
        $display("sweep_samples = %0d", samples);
        $finish;
    end

endmodule
