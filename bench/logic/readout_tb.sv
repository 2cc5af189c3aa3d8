// ============================================================================
// readout_tb.sv           Self-checking bench of the macro on the model
// ============================================================================

`timescale 1ns / 1ps

module readout_tb;

    localparam real TCLK      = 7812.5;
    localparam real SETTLE    = 100.0;      // check delay after an edge, ns
    localparam real VDD       = 1.8;
    localparam real VREF      = 0.9;
    localparam real CF_UNIT   = 4.0e-12;
    localparam real CREF_UNIT = 0.25e-12;

    // OUT is held against the transfer equation within five times the
    // model's rms noise of one reading, plus 0.1 mV for the OTAs' finite gain
    // (about 30 uV at 100 dB) and their settling. At edge 11 OUT is still
    // about 20 uV from its final level, because the converters slew for
    // some 10 us after the excitation step. OUT may move by the same margin
    // while VALID is high.
    localparam real NOISE_SIGMAS  = 5.0;
    localparam real OUT_MARGIN    = 0.1e-3;
    localparam real STEP_RELATIVE = 0.02;   // converter steps, fraction of their value

    real  vdda = 0.0, vddd = 0.0;
    real  exc, out;
    real  sns  = 7.0e-12;
    logic clk  = 1'b0;
    logic act  = 1'b0;
    logic [1:0] cf = 2'd3;
    logic [4:0] c0 = 5'd20;
    logic valid, ready, chop;
    bit   clock_on = 1'b1;

    int   checks   = 0;
    int   failures = 0;

    ardcapreadout_model dut (
        .VDDA  (vdda),  .VDDD  (vddd),  .VSSA (0.0), .VSSD (0.0), .VREF (VREF),
        .CLK   (clk),   .ACT   (act),   .CF   (cf),  .C0   (c0),
        .EXC   (exc),   .SNS   (sns),   .OUT  (out),
        .VALID (valid), .READY (ready), .CHOP (chop)
    );

    always #(TCLK / 2) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %t", what, $time);
    endtask

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) fail(what);
    endtask

    task automatic check_bits(input string what, input logic [31:0] seen, input logic [31:0] wanted);
        checks++;
        if (seen !== wanted) fail($sformatf("%s is %0b, expected %0b", what, seen, wanted));
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ------------------------------------------------------------------------
    // Period tracker and phase table
    // ------------------------------------------------------------------------
    // Period 1 starts at the wake edge, the 4th rising CLK edge after ACT
    // rises. The table follows the sequencer's edge constants: AZ opens at
    // edge 6 and RST at edge 7, one cycle after AZ. A pair is an odd period
    // and the even one after it. The codes on the pins at edges 0 and 1 of
    // an odd period are taken at its edge 2 when they agree. The bench
    // changes CF and C0 at least 2 ns away from a CLK edge, so the edge that
    // samples them is defined.

    bit         tracking = 1'b0;
    int         period   = 0;
    int         edge_number = 0;
    logic [6:0] pins_at_edge;
    logic [6:0] pins_at_start;
    bit         start_agrees = 1'b0;
    logic [1:0] cf_taken = 2'd0;
    logic [4:0] c0_taken = 5'd0;

    wire [8:0] lines = {dut.sequencer.az, dut.sequencer.rst, dut.sequencer.exc,
                        dut.sequencer.xa, dut.sequencer.xb, dut.sequencer.bias_en,
                        chop, valid, ready};
    wire [7:0] codes = {dut.sequencer.cfs, dut.sequencer.c0s};

    function automatic logic [8:0] phase_lines(input int p, input int e);
        logic az, rst, exc_line, xa, xb, chop_line, valid_line, ready_line;
        az         = (p == 1) || (e < 6);
        rst        = (p == 1) || (e >= 1 && e < 7) || (p == 2 && e == 0);
        exc_line   = (e >= 7) || (p > 1 && e < 2);
        chop_line  = ((p - 1) + (e >= 4 ? 1 : 0)) % 2;
        if (e == 3 || (p == 1 && e < 4)) {xa, xb} = 2'b00;
        else                              {xa, xb} = {~chop_line, chop_line};
        valid_line = (p >= 2) && (e >= 11) && (e < 15);
        ready_line = (p == 3 && e >= 11) || (p >= 4);
        return {az, rst, exc_line, xa, xb, 1'b1, chop_line, valid_line, ready_line};
    endfunction

    function automatic logic [7:0] code_lines(input logic [1:0] code_cf, input logic [4:0] code_c0);
        return {&code_cf, code_cf[1], |code_cf, code_c0};
    endfunction

    // Waits for the next rising CLK edge, moves the tracker and checks the
    // phase table and, while VALID is high, OUT
    task automatic next_edge;
        @(posedge clk);
        pins_at_edge = {cf, c0};
        if (tracking) begin
            edge_number++;
            if (edge_number == 16) begin
                edge_number = 0;
                period++;
            end
            case (edge_number)
                0: pins_at_start = pins_at_edge;
                1: start_agrees  = (period % 2 == 1) && (pins_at_edge == pins_at_start);
                2: if (start_agrees) {cf_taken, c0_taken} = pins_at_start;
                default: ;
            endcase
        end
        #(SETTLE);
        if (tracking) begin
            checks++;
            if (lines !== phase_lines(period, edge_number))
                fail($sformatf("period %0d edge %0d lines %b, expected %b", period, edge_number,
                               lines, phase_lines(period, edge_number)));
            checks++;
            if (codes !== code_lines(cf_taken, c0_taken))
                fail($sformatf("period %0d edge %0d codes %b, expected %b", period, edge_number,
                               codes, code_lines(cf_taken, c0_taken)));
            if (edge_number == 11 && period >= 2) check_converters();
            if (valid) check_out("at a CLK edge");
        end
    endtask

    task automatic edges(input int count);
        repeat (count) next_edge();
    endtask

    // Raises ACT between edges and checks that period 1 starts on the 4th edge
    task automatic wake;
        #(1000.0);
        act = 1'b1;
        for (int count = 1; count <= 4; count++) begin
            next_edge();
            if (count < 4) check_bits($sformatf("bias_en %0d edges after ACT rises", count),
                                      dut.sequencer.bias_en, 1'b0);
        end
        check_bits("bias_en on the wake edge", dut.sequencer.bias_en, 1'b1);
        start_tracking();
    endtask

    // Called on the wake edge, which is edge 0 of period 1
    task automatic start_tracking;
        tracking      = 1'b1;
        period        = 1;
        edge_number   = 0;
        pins_at_start = pins_at_edge;
        start_agrees  = 1'b0;
        cf_taken      = 2'd0;
        c0_taken      = 5'd0;
        checks++;
        if (lines !== phase_lines(1, 0) || codes !== 8'd0)
            fail($sformatf("wake edge lines %b codes %b", lines, codes));
    endtask

    task automatic run_to(input int p, input int e);
        while (!(period == p && edge_number == e)) next_edge();
    endtask

    // ------------------------------------------------------------------------
    // Output against the transfer equation
    // ------------------------------------------------------------------------

    function automatic real transfer;
        return VREF * (1.0 - dut.coff / dut.cfb)
               + (dut.cs / dut.cfb) * (VREF / dut.cf_a) * (sns - dut.cref);
    endfunction

    task automatic check_out(input string where);
        real expected, tolerance;
        expected  = transfer();
        tolerance = NOISE_SIGMAS * dut.noise_rms_v + OUT_MARGIN;
        checks++;
        if (magnitude(out - expected) > tolerance)
            fail($sformatf("OUT %.6f V %s, expected %.6f V within %.3f mV", out, where,
                           expected, tolerance * 1.0e3));
        check(magnitude(dut.cf_a - CF_UNIT * (cf_taken + 1)) < 1.0e-18,
              $sformatf("Cf %.3g F for CF = %0d", dut.cf_a, cf_taken));
        check(magnitude(dut.cref - CREF_UNIT * c0_taken) < 1.0e-18,
              $sformatf("Cref %.3g F for C0 = %0d", dut.cref, c0_taken));
    endtask

    // The sensor's converter steps down and the reference's up, so the sign
    // of each converter's step follows CHOP (sensor on A while CHOP is 0).
    task automatic check_converters;
        real sensor_step, reference_step, step_a, step_b;
        sensor_step    = -VREF * sns / dut.cf_a;
        reference_step =  VREF * dut.cref / dut.cf_a;
        step_a = dut.out_a - VREF;
        step_b = dut.out_b - VREF;
        if (chop) begin
            check(step_a > 0.0 && step_b < 0.0,
                  $sformatf("CHOP 1, converter steps A %.4f V, B %.4f V", step_a, step_b));
            check(magnitude(step_a - reference_step) <= STEP_RELATIVE * magnitude(reference_step)
                  && magnitude(step_b - sensor_step) <= STEP_RELATIVE * magnitude(sensor_step),
                  $sformatf("CHOP 1, converter steps A %.4f V, B %.4f V", step_a, step_b));
        end else begin
            check(step_a < 0.0 && step_b > 0.0,
                  $sformatf("CHOP 0, converter steps A %.4f V, B %.4f V", step_a, step_b));
            check(magnitude(step_a - sensor_step) <= STEP_RELATIVE * magnitude(sensor_step)
                  && magnitude(step_b - reference_step) <= STEP_RELATIVE * magnitude(reference_step),
                  $sformatf("CHOP 0, converter steps A %.4f V, B %.4f V", step_a, step_b));
        end
    endtask

    // OUT holds while VALID is high, and the model's sample is OUT at the fall
    real out_at_valid;

    always @(posedge valid) begin
        #1;
        out_at_valid = out;
        check_out("as VALID rises");
    end

    always @(negedge valid) begin
        if (tracking) begin
            check(magnitude(out - out_at_valid) < OUT_MARGIN,
                  $sformatf("OUT moved %.3g V while VALID was high, codes %b, SNS %.3g F",
                            out - out_at_valid, codes, sns));
            #1 check(magnitude(dut.sample_out - out) < OUT_MARGIN,
                     "held sample differs from OUT at the fall of VALID");
        end
    end

    // ------------------------------------------------------------------------
    // Switch-line rules
    // ------------------------------------------------------------------------
    // Checked on every change while the state is legal. At the wake edge AZ
    // and RST close together, and on the 4th edge after ACT falls every line
    // drops at once.

    bit rules_on = 1'b1;

    always @(dut.sequencer.xa or dut.sequencer.xb)
        if (rules_on) check(!(dut.sequencer.xa === 1'b1 && dut.sequencer.xb === 1'b1),
                            "XA and XB high together");

    always @(posedge dut.sequencer.az) if (rules_on) begin
        #1 check(!dut.sequencer.rst || dut.sequencer.first, "AZ closed while RST was closed");
    end

    always @(posedge dut.sequencer.rst) if (rules_on) begin
        #1 check(dut.sequencer.az, "RST closed with AZ open");
    end

    always @(negedge dut.sequencer.az) if (rules_on) begin
        #1 check(dut.sequencer.rst || !dut.sequencer.bias_en, "AZ opened after RST");
    end

    always @(negedge dut.sequencer.rst) if (rules_on) begin
        #1 check(!dut.sequencer.az || !dut.sequencer.bias_en, "RST opened with AZ closed");
    end

    // The excitation steps up only with RST and AZ open, and returns only
    // with both closed or on power-down. Period 1 keeps both closed through
    // its step, which only exercises the drivers.
    real exc_last = 0.0;

    always @(exc) begin
        if (rules_on) begin
            if (exc > exc_last)
                check((!dut.sequencer.rst && !dut.sequencer.az || dut.sequencer.first)
                      && dut.sequencer.bias_en,
                      $sformatf("EXC stepped up with RST %b, AZ %b", dut.sequencer.rst, dut.sequencer.az));
            else
                check((dut.sequencer.rst && dut.sequencer.az) || !dut.sequencer.bias_en,
                      $sformatf("EXC stepped down with RST %b, AZ %b", dut.sequencer.rst, dut.sequencer.az));
        end
        exc_last = exc;
    end

    // Code lines change on edge 2 of an odd period only, or clear on
    // power-down
    always @(codes) if (rules_on && $time > 0) begin
        #1 check((tracking && edge_number == 2 && period % 2 == 1)
                 || (codes == 8'd0 && !dut.sequencer.bias_en),
                 $sformatf("codes changed to %b at period %0d edge %0d", codes, period, edge_number));
    end

    // Pairs from READY: the CHOP = 1 sample and the CHOP = 0 sample after
    // it. Both must use the code that the rule above gives, which is always
    // one that the pins held at two samples, so a split or a mixed code
    // counts here.
    int         code_pairs         = 0;
    int         code_pair_failures = 0;
    logic [7:0] pair_codes;
    bit         pair_first_right;

    always @(posedge valid) if (tracking && period >= 3) begin
        #1;
        if (chop) begin
            pair_codes       = codes;
            pair_first_right = codes === code_lines(cf_taken, c0_taken);
        end else begin
            code_pairs++;
            if (!pair_first_right || codes !== pair_codes || codes !== code_lines(cf_taken, c0_taken)) begin
                code_pair_failures++;
                fail($sformatf("pair ending in period %0d used codes %b and %b, expected %b", period,
                               pair_codes, codes, code_lines(cf_taken, c0_taken)));
            end
        end
    end

    // CHOP alternates from period to period in RUN
    logic chop_last_period;

    always @(posedge clk) begin
        #(SETTLE);
        if (tracking && edge_number == 4) begin
            if (period >= 2) check(chop !== chop_last_period, $sformatf("CHOP kept its level in period %0d", period));
            chop_last_period = chop;
        end
    end

    // READY first rises in period 3, at edge 11
    always @(posedge ready) if (rules_on) begin
        check(tracking && period == 3 && edge_number == 11,
              $sformatf("READY rose in period %0d edge %0d", period, edge_number));
    end

    // ------------------------------------------------------------------------
    // Quiet watch
    // ------------------------------------------------------------------------

    bit watching = 1'b0;
    int moves    = 0;

    always @(out or exc or valid or ready or chop or lines or codes or dut.sequencer.tick
             or dut.sequencer.first or dut.sequencer.gclk)
        if (watching) begin
            moves++;
            $display("moved at %t: lines %b codes %b OUT %.4f", $time, lines, codes, out);
        end

    task automatic expect_quiet(input string what, input real duration);
        moves    = 0;
        watching = 1'b1;
        #(duration);
        watching = 1'b0;
        check(moves == 0, $sformatf("%0d changes %s", moves, what));
    endtask

    task automatic check_off(input string what);
        check_bits({"lines ", what}, lines, 9'd0);
        check_bits({"codes ", what}, codes, 8'd0);
        check(magnitude(out) < 1.0e-9, $sformatf("OUT %.4f V %s, expected VSSA", out, what));
        check(magnitude(exc) < 1.0e-9, $sformatf("EXC %.4f V %s, expected VSSA", exc, what));
    endtask

    // ------------------------------------------------------------------------
    // Power-down and glitches
    // ------------------------------------------------------------------------

    // Drops ACT a little after an edge; the table holds for three edges and
    // everything falls on the 4th
    task automatic power_down(input string where);
        #(1000.0);
        act = 1'b0;
        for (int count = 1; count <= 3; count++) begin
            next_edge();
            check_bits($sformatf("bias_en %0d edges after ACT falls %s", count, where),
                       dut.sequencer.bias_en, 1'b1);
        end
        tracking = 1'b0;
        next_edge();
        check_off({"on the 4th edge after ACT falls ", where});
        check_bits({"state on the 4th edge ", where},
                   {dut.sequencer.bias_en, dut.sequencer.first, dut.sequencer.ready}, 3'b000);
    endtask

    // A pulse of ACT that starts after an edge and ends before a second
    // rising edge samples it, while the tracker runs on
    task automatic glitch(input logic level, input real start, input real width);
        next_edge();
        fork
            begin
                #(start - SETTLE);
                act = level;
                #(width);
                act = ~level;
            end
        join_none
        edges(3);
    endtask

    // ------------------------------------------------------------------------
    // Illegal states
    // ------------------------------------------------------------------------
    // A state code is forced while CLK is low and released 1 ns later, so the
    // register keeps it until the next edge, which must load OFF.

    task automatic force_state(input logic [2:0] state);
        @(negedge clk);
        #(1000.0);
        rules_on = 1'b0;
        if (state[2]) force dut.sequencer.bias_en = 1'b1; else force dut.sequencer.bias_en = 1'b0;
        if (state[1]) force dut.sequencer.first   = 1'b1; else force dut.sequencer.first   = 1'b0;
        if (state[0]) force dut.sequencer.ready   = 1'b1; else force dut.sequencer.ready   = 1'b0;
        #1;
        release dut.sequencer.bias_en;
        release dut.sequencer.first;
        release dut.sequencer.ready;
        tracking = 1'b0;
        @(posedge clk);
        #(SETTLE);
        check_bits($sformatf("state after illegal %b", state),
                   {dut.sequencer.bias_en, dut.sequencer.first, dut.sequencer.ready}, 3'b000);
        check_bits($sformatf("lines after illegal %b", state), lines, 9'd0);
        check_bits($sformatf("codes after illegal %b", state), codes, 8'd0);
        rules_on = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sensor steps
    // ------------------------------------------------------------------------
    // SNS moves only while RST is closed, at edge 2, as in the transistor
    // bench. The values stay at or below 7.25 pF, so the sensor's converter
    // stays inside its swing at CF = 2 (VREF*Cx/Cf = 0.54 V). Beyond it the
    // model's converter still slews when VALID rises, as the transistors'
    // does.

    real sensor_values [4] = '{6.0e-12, 7.25e-12, 6.5e-12, 7.0e-12};
    int  sensor_index = 0;

    always @(posedge clk) begin
        #(SETTLE);
        if (tracking && edge_number == 2) begin
            sns = sensor_values[sensor_index];
            sensor_index = (sensor_index + 1) % 4;
        end
    end

    // ------------------------------------------------------------------------
    // Code changes around CLK edges
    // ------------------------------------------------------------------------
    // The set flips every C0 bit (15 to 16) and changes CF with C0, and OUT
    // stays within 0.78 V to 1.08 V for each of its codes and SNS values.
    // The tasks start SETTLE after edge 15 of an even period, just before a
    // pair.

    logic [6:0] code_set [4] = '{{2'd3, 5'd15}, {2'd3, 5'd16}, {2'd2, 5'd21}, {2'd3, 5'd20}};
    int         code_index   = 0;
    int         code_changes = 0;

    task automatic next_code;
        code_index = (code_index + 1) % 4;
        {cf, c0}   = code_set[code_index];
        code_changes++;
    endtask

    // One change, offset ns from edge edge_in_pair (0 to 31) of the pair
    task automatic change_in_pair(input int edge_in_pair, input real offset);
        fork
            begin
                #((edge_in_pair + 1) * TCLK - SETTLE + offset);
                next_code();
            end
        join_none
        edges(32);
    endtask

    // A change 2 ns after every edge of count pairs, faster than the pins
    // may change; the codes must hold, because no pair start sees the same
    // code at edges 0 and 1
    task automatic change_every_edge(input int count);
        logic [7:0] held;
        held = codes;
        fork
            begin
                #(TCLK - SETTLE + 2.0);
                repeat (32 * count) begin
                    next_code();
                    #(TCLK);
                end
            end
        join_none
        edges(32 * count);
        check_bits("codes after a change at every edge", codes, held);
    endtask

    // ------------------------------------------------------------------------
    // ACT sequences around the 4-edge rule
    // ------------------------------------------------------------------------

    // A high pulse in OFF from 200 ns after an edge to 200 ns after the
    // second edge after it: period 1 starts on the 4th edge and OFF returns
    // on the 4th edge after the fall
    task automatic pulse_two_edges;
        logic [2:0] wanted [1:8] = '{3'b000, 3'b000, 3'b000, 3'b110, 3'b110, 3'b000, 3'b000, 3'b000};
        next_edge();
        #(200.0 - SETTLE);
        act = 1'b1;
        for (int count = 1; count <= 8; count++) begin
            next_edge();
            if (count == 2) begin
                #(200.0 - SETTLE);
                act = 1'b0;
            end
            check_bits($sformatf("state %0d edges after a high pulse over two edges", count),
                       {dut.sequencer.bias_en, dut.sequencer.first, dut.sequencer.ready}, wanted[count]);
            if (count == 4) check_bits("lines on the pulse's wake edge", lines, phase_lines(1, 0));
            if (count == 5) check_bits("lines one edge after the pulse's wake edge", lines, phase_lines(1, 1));
        end
        check_off("after a high pulse over two edges");
    endtask

    // ACT falls in RUN and rises again after low_edges edges have sampled
    // it low (2 or 3). OFF comes on the 4th edge after the fall, and period 1
    // on the 4th edge after the rise, edge wake_edge counted from the fall.
    task automatic fall_and_rise(input int low_edges, input int wake_edge);
        #(1000.0);
        act = 1'b0;
        for (int count = 1; count <= 3; count++) begin
            next_edge();
            check_bits($sformatf("bias_en %0d edges after ACT falls, %0d low", count, low_edges),
                       dut.sequencer.bias_en, 1'b1);
            if (count == low_edges) act = 1'b1;
        end
        tracking = 1'b0;
        next_edge();
        check_off($sformatf("on the 4th edge after ACT falls, %0d low", low_edges));
        for (int count = 5; count < wake_edge; count++) begin
            next_edge();
            check_bits($sformatf("state at edge %0d after ACT falls, %0d low", count, low_edges),
                       {dut.sequencer.bias_en, dut.sequencer.first, dut.sequencer.ready}, 3'b000);
        end
        next_edge();
        check_bits($sformatf("wake at edge %0d after ACT falls, %0d low", wake_edge, low_edges),
                   {dut.sequencer.bias_en, dut.sequencer.first, dut.sequencer.ready}, 3'b110);
        start_tracking();
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    logic [2:0] illegal [4] = '{3'b001, 3'b010, 3'b011, 3'b111};

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // Supplies up with ACT low, then OFF with the clock running
        #10;
        vdda = VDD;
        vddd = VDD;
        wait (dut.por_n === 1'b1);
        edges(3);
        check_off("after the power-on reset");
        expect_quiet("in OFF with the clock running", 20 * TCLK);

        // ACT high glitches in OFF: under one cycle across an edge, under
        // one cycle between edges, and 1.5 cycles with one edge inside. A
        // glitch that two edges sample is a valid ACT change and acts.
        glitch(1'b1, TCLK - 200.0, 2000.0);
        glitch(1'b1, 200.0, TCLK - 400.0);
        glitch(1'b1, TCLK - 200.0, TCLK - 400.0);
        glitch(1'b1, 200.0, 1.5 * TCLK);
        edges(6);
        check_off("after ACT glitches in OFF");
        pulse_two_edges();
        edges(4);

        // Wake-up and RUN with the codes of the transfer bench
        wake();
        run_to(6, 8);

        // New codes mid-period wait for edge 2 of the next odd period, and
        // a change inside a pair waits for the next pair
        #(1000.0);
        cf = 2'd2;
        c0 = 5'd22;
        run_to(7, 1);
        check_bits("codes on edge 1 after the change", codes, code_lines(2'd3, 5'd20));
        next_edge();
        check_bits("codes on edge 2 after the change", codes, code_lines(2'd2, 5'd22));
        #(1000.0);
        cf = 2'd3;
        c0 = 5'd20;
        run_to(8, 2);
        check_bits("codes in the pair's second period", codes, code_lines(2'd2, 5'd22));
        run_to(9, 2);
        check_bits("codes at the next pair start", codes, code_lines(2'd3, 5'd20));

        // ACT low glitches in RUN; the tracker and table run on through them
        run_to(9, 5);
        glitch(1'b0, TCLK - 200.0, 2000.0);
        glitch(1'b0, 200.0, TCLK - 400.0);
        glitch(1'b0, TCLK - 200.0, TCLK - 400.0);
        glitch(1'b0, 200.0, 1.5 * TCLK);
        edges(20);
        check_bits("READY after ACT glitches in RUN", ready, 1'b1);

        // A change 2 ns before and 2 ns after every edge of a pair
        run_to(period + 2 - period % 2, 15);
        for (int edge_in_pair = 0; edge_in_pair < 32; edge_in_pair++) begin
            change_in_pair(edge_in_pair, -2.0);
            change_in_pair(edge_in_pair,  2.0);
        end
        change_every_edge(2);
        edges(64);
        check_bits("codes two pairs after the changes stop", codes,
                   code_lines(code_set[code_index][6:5], code_set[code_index][4:0]));
        cf = 2'd3;
        c0 = 5'd20;
        edges(64);

        // Power-down in RUN, then CLK stopped after the 4th edge
        run_to(period + 1, 9);
        power_down("in RUN");
        @(negedge clk);
        clock_on = 1'b0;
        #(SETTLE);
        expect_quiet("with CLK stopped after power-down", 40 * TCLK);
        check_off("with CLK stopped");
        clock_on = 1'b1;
        edges(4);
        expect_quiet("in OFF after the clock restarts", 10 * TCLK);

        // Second wake-up, power-down in period 2 before READY
        wake();
        run_to(2, 12);
        power_down("in period 2");
        edges(2);

        // Power-down in period 1, codes changed just before the wake edge
        #(1000.0);
        act = 1'b1;
        edges(3);
        #(TCLK - SETTLE - 2.0);
        cf = 2'd2;
        c0 = 5'd16;
        next_edge();
        check_bits("bias_en on the wake edge with new codes", dut.sequencer.bias_en, 1'b1);
        start_tracking();
        run_to(1, 2);
        check_bits("codes at edge 2 of period 1", codes, code_lines(2'd2, 5'd16));
        run_to(1, 5);
        power_down("in period 1");
        edges(2);

        // ACT rises again inside the 4-edge countdown
        cf = 2'd3;
        c0 = 5'd20;
        wake();
        run_to(4, 3);
        fall_and_rise(2, 6);
        run_to(4, 3);
        fall_and_rise(3, 7);
        run_to(4, 12);
        check_bits("READY after ACT rose inside the countdown", ready, 1'b1);
        power_down("after the countdown cases");
        edges(2);

        // Illegal states from RUN leave through OFF and wake again
        wake();
        run_to(4, 8);
        foreach (illegal[index]) begin
            force_state(illegal[index]);
            next_edge();
            check_bits($sformatf("wake after illegal %b", illegal[index]),
                       {dut.sequencer.bias_en, dut.sequencer.first, dut.sequencer.ready}, 3'b110);
            start_tracking();
            run_to(2, 12);
        end

        // Illegal states in OFF return to OFF and stay there
        power_down("before the illegal states in OFF");
        foreach (illegal[index]) begin
            force_state(illegal[index]);
            edges(3);
            check_off($sformatf("3 edges after illegal %b in OFF", illegal[index]));
        end

        $display("code_pairs = %0d", code_pairs);
        $display("code_changes = %0d", code_changes);
        $display("code_pair_failures = %0d", code_pair_failures);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // A hang means the bench could not run
    initial begin
        #(8000 * TCLK);
        $fatal(1, "readout_tb timed out");
    end

endmodule
