// ============================================================================
// sequencer_reset_tb.sv   Reset, phase table and ACT rules of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real TCLK = 7812.5;

    logic       clk   = 1'b0;
    logic       por_n;
    logic       act;
    logic [1:0] cf;
    logic [4:0] c0;
    logic       clk_run = 1'b1;

    logic       az, rst, exc, xa, xb, bias_en, chop, valid, ready;
    logic [3:1] cfs;
    logic [4:0] c0s;

    int         unknowns = 0;
    int         checks   = 0;
    int         failures = 0;
    int         edges    = 0;
    bit         released = 1'b0;

    sequencer dut (.*);

    always #(TCLK / 2) if (clk_run) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown outputs after reset
    // ------------------------------------------------------------------------

    wire [16:0] outputs = {az, rst, exc, xa, xb, bias_en, cfs, c0s, chop, valid, ready};

    always @(posedge clk or negedge clk)
        if (released) begin
            #1;
            if ($isunknown(outputs)) begin
                unknowns++;
                $display("FAIL unknown output %b at %0t ns", outputs, $time);
            end
        end

    always @(posedge clk) edges++;

    // READY must never be high without the bias
    always @(posedge clk)
        if (released) begin
            #1;
            if (ready && !bias_en) fail("READY high with the bias off");
        end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0t ns", what, $time);
    endtask

    task automatic expect_bit(input string what, input logic seen, input logic wanted);
        checks++;
        if (seen !== wanted)
            fail($sformatf("%s is %b, expected %b", what, seen, wanted));
    endtask

    task automatic expect_code(input string what, input logic [1:0] code_cf,
                               input logic [4:0] code_c0);
        checks++;
        if ({cfs, c0s} !== {&code_cf, code_cf[1], |code_cf, code_c0})
            fail($sformatf("%s: cfs %b c0s %0d, expected CF %0d C0 %0d",
                           what, cfs, c0s, code_cf, code_c0));
    endtask

    // Waits for the next rising CLK edge and lets the outputs settle
    task automatic next_edge;
        @(posedge clk);
        #10;
    endtask

    // Expected outputs after edge e of period p, for codes set before period 1
    function automatic logic [16:0] phase_row(input int p, input int e,
                                              input logic [1:0] code_cf,
                                              input logic [4:0] code_c0);
        logic r_az, r_rst, r_exc, r_xa, r_xb, r_chop, r_valid, r_ready;
        logic [3:1] r_cfs;
        int         toggles;

        r_az    = (p == 1) || (e <= 5);
        r_rst   = (p == 1) || (e >= 1 && e <= 6) || (p == 2 && e == 0);
        r_exc   = (e >= 7) || (e <= 1 && p > 1);
        toggles = (p - 1) + (e >= 4 ? 1 : 0);
        r_chop  = toggles % 2;
        if (e == 3 || (p == 1 && e < 3)) {r_xa, r_xb} = 2'b00;
        else                             {r_xa, r_xb} = {~r_chop, r_chop};
        r_valid = (p >= 2) && (e >= 11) && (e <= 14);
        r_ready = (p == 3 && e >= 11) || (p >= 4);
        r_cfs   = {&code_cf, code_cf[1], |code_cf};
        if (p == 1 && e < 2) begin
            r_cfs   = 3'b000;
            code_c0 = 5'd0;
        end
        return {r_az, r_rst, r_exc, r_xa, r_xb, 1'b1, r_cfs, code_c0,
                r_chop, r_valid, r_ready};
    endfunction

    task automatic check_periods(input int periods, input logic [1:0] code_cf,
                                 input logic [4:0] code_c0);
        logic [16:0] wanted;
        for (int p = 1; p <= periods; p++)
            for (int e = 0; e < 16; e++) begin
                if (!(p == 1 && e == 0)) next_edge();
                wanted = phase_row(p, e, code_cf, code_c0);
                checks++;
                if (outputs !== wanted)
                    fail($sformatf("period %0d edge %0d outputs %b, expected %b",
                                   p, e, outputs, wanted));
            end
    endtask

    // Pulses ACT to level from 200 ns before a rising CLK edge, then waits
    // for the edge after the pulse
    task automatic glitch(input logic level, input real width);
        #(TCLK - 210);
        act = level;
        #(width);
        act = ~level;
        next_edge();
    endtask

    // Counts rising CLK edges until bias_en is seen high, up to a limit
    task automatic edges_to_wake(output int count, input int limit);
        count = 0;
        do begin
            next_edge();
            count++;
        end while (!bias_en && count < limit);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int count;
    int tick_seen;

    initial begin
        // Reset with ACT high from time zero
        por_n = 1'b0;
        act   = 1'b1;
        cf    = 2'd3;
        c0    = 5'd20;
        #(3.3 * TCLK);
        por_n    = 1'b1;
        released = 1'b1;
        expect_bit("bias_en during reset", bias_en, 1'b0);
        expect_bit("ready during reset",   ready,   1'b0);

        // Wake four edges after the release, then the phase table
        edges_to_wake(count, 10);
        checks++;
        if (count != 4) fail($sformatf("wake after %0d edges, expected 4", count));
        check_periods(5, 2'd3, 5'd20);

        // New codes wait for edge 2 of the next period that opens a pair
        repeat (8) next_edge();
        cf = 2'd1;
        c0 = 5'd9;
        repeat (9) next_edge();
        expect_code("codes at edge 0 of period 7", 2'd3, 5'd20);
        next_edge();
        expect_code("codes at edge 1 of period 7", 2'd3, 5'd20);
        next_edge();
        expect_code("codes at edge 2 of period 7", 2'd1, 5'd9);

        // A change inside the pair waits for the next pair
        repeat (14) next_edge();
        cf = 2'd2;
        c0 = 5'd10;
        repeat (2) next_edge();
        expect_code("codes at edge 2 of period 8", 2'd1, 5'd9);
        repeat (16) next_edge();
        expect_code("codes at edge 2 of period 9", 2'd2, 5'd10);

        // A change between edges 0 and 1 of a pair start waits one pair more
        repeat (30) next_edge();
        #1000;
        cf = 2'd1;
        c0 = 5'd9;
        repeat (2) next_edge();
        expect_code("codes at edge 2 after a change behind edge 0", 2'd2, 5'd10);
        repeat (32) next_edge();
        expect_code("codes at edge 2 of the pair after", 2'd1, 5'd9);

        // ACT low glitches that a single edge samples do nothing
        repeat (4) next_edge();
        tick_seen = dut.tick;
        glitch(1'b0, 2000);
        glitch(1'b0, TCLK - 400);
        repeat (6) next_edge();
        expect_bit("bias_en after low glitches", bias_en, 1'b1);
        expect_bit("ready after low glitches",   ready,   1'b1);
        checks++;
        if (dut.tick != 4'((tick_seen + 10) % 16))
            fail($sformatf("tick %0d after glitches, expected %0d", dut.tick, (tick_seen + 10) % 16));

        // Falling ACT: enables drop on the 4th edge
        #1000 act = 1'b0;
        for (int k = 1; k <= 3; k++) begin
            next_edge();
            expect_bit($sformatf("bias_en at edge %0d after ACT falls", k), bias_en, 1'b1);
        end
        next_edge();
        expect_bit("bias_en at edge 4 after ACT falls", bias_en, 1'b0);
        checks++;
        if (outputs !== 17'd0) fail($sformatf("outputs %b in OFF", outputs));

        // Clock gated in OFF
        tick_seen = dut.tick;
        repeat (20) next_edge();
        checks++;
        if (outputs !== 17'd0 || dut.tick != tick_seen)
            fail("outputs or tick moved in OFF");

        // ACT high glitch in OFF does nothing
        glitch(1'b1, TCLK - 400);
        repeat (8) next_edge();
        expect_bit("bias_en after high glitch", bias_en, 1'b0);

        // Clock stopped right after the 4th edge, then restarted
        act = 1'b1;
        edges_to_wake(count, 10);
        checks++;
        if (count != 4) fail($sformatf("second wake after %0d edges", count));
        check_periods(3, 2'd1, 5'd9);
        #1000 act = 1'b0;
        repeat (4) next_edge();
        clk_run = 1'b0;
        #(40 * TCLK);
        expect_bit("bias_en with the clock stopped", bias_en, 1'b0);
        checks++;
        if (outputs !== 17'd0) fail($sformatf("outputs %b with the clock stopped", outputs));
        clk_run = 1'b1;

        // Illegal state leaves through OFF
        repeat (2) next_edge();
        @(negedge clk);
        force dut.ready = 1'b1;
        #1 release dut.ready;
        next_edge();
        expect_bit("ready after an illegal state", ready, 1'b0);
        expect_bit("bias_en after an illegal state", bias_en, 1'b0);

        $display("reset_unknowns = %0d", unknowns);
        $display("phase_checks = %0d", checks);
        $display("phase_failures = %0d", failures);
        $finish;
    end

    // A hang means the bench could not run
    initial begin
        #(600 * TCLK);
        $fatal(1, "sequencer_reset_tb timed out");
    end

endmodule
