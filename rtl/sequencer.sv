// ============================================================================
// sequencer.sv            Power modes and chopping phases of the readout
// ============================================================================

// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------

module sequencer_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic open_latch;

    always_latch
        if (!clk) open_latch = enable;

    assign gclk = clk & open_latch;
`endif

endmodule

// ----------------------------------------------------------------------------
// Sequencer
// ----------------------------------------------------------------------------

module sequencer (
    input  logic       clk,
    input  logic       por_n,
    input  logic       act,
    input  logic [1:0] cf,
    input  logic [4:0] c0,
    output logic       az,
    output logic       rst,
    output logic       exc,
    output logic       xa,
    output logic       xb,
    output logic       bias_en,
    output logic [3:1] cfs,
    output logic [4:0] c0s,
    output logic       chop,
    output logic       valid,
    output logic       ready
);

    // Phase edges
    localparam logic [3:0] EDGE_AZ_CLOSE   = 4'd0;
    localparam logic [3:0] EDGE_RST_CLOSE  = 4'd1;
    localparam logic [3:0] EDGE_EXC_FALL   = 4'd2;
    localparam logic [3:0] EDGE_XBAR_OPEN  = 4'd3;
    localparam logic [3:0] EDGE_XBAR_CLOSE = 4'd4;
    localparam logic [3:0] EDGE_AZ_OPEN    = 4'd6;
    localparam logic [3:0] EDGE_RST_OPEN   = 4'd7;
    localparam logic [3:0] EDGE_VALID_RISE = 4'd11;
    localparam logic [3:0] EDGE_VALID_FALL = 4'd15;

    logic       act_meta, act_sync, act_last;
    logic       first;
    logic [3:0] tick;
    logic [3:0] edge_next;
    logic [1:0] cf_code;
    logic [4:0] c0_code;
    logic [6:0] code_early;
    logic       code_match;
    logic       act_on, act_off;
    logic       state_off, state_illegal;
    logic       gclk;

    // ------------------------------------------------------------------------
    // ACT synchroniser and filter
    // ------------------------------------------------------------------------
    // The state acts only when act_sync and act_last agree, so a glitch that
    // a single CLK edge samples does nothing. From the first rising CLK edge
    // after ACT falls, the enables drop on the 4th edge (bias_en, ready and
    // every switch line low) and the clock may be stopped after it. A rising
    // ACT likewise starts period 1 on the 4th edge.

    always_ff @(posedge clk or negedge por_n)
        if (!por_n) {act_meta, act_sync, act_last} <= 3'b000;
        else        {act_meta, act_sync, act_last} <= {act, act_meta, act_sync};

    assign act_on  =  act_sync &  act_last;
    assign act_off = ~act_sync & ~act_last;

    // ------------------------------------------------------------------------
    // State decode
    // ------------------------------------------------------------------------
    // State is {bias_en, first, ready}: OFF 000, period 1 110, WAKE 100,
    // RUN 101. Every other code is illegal and leaves through OFF. In OFF
    // every output is low, so every switch is open and both codes read 0.

    assign state_off     = ~bias_en & ~first & ~ready;
    assign state_illegal = (~bias_en & (first | ready)) | (first & ready);

    sequencer_clock_gate clock_gate (
        .clk    (clk),
        .enable (~state_off | act_on),
        .gclk   (gclk)
    );

    assign edge_next = tick + 4'd1;

    // ------------------------------------------------------------------------
    // Code capture
    // ------------------------------------------------------------------------
    // CF and C0 change in the microcontroller's clock domain. The pins are
    // sampled at edge 0, and at edge 1 of a period that opens a pair (CHOP
    // still 0) one flip-flop records whether they still equal that sample.
    // The edge-0 sample loads at edge 2 only when it is set, so all seven
    // code bits follow one registered decision, and a change near either
    // edge defers the load by a pair rather than mixing two codes. The wake
    // edge is edge 0 of period 1.

    always_ff @(posedge gclk)
        if (state_off || state_illegal || edge_next == EDGE_AZ_CLOSE)
            code_early <= {cf, c0};

    always_ff @(posedge gclk)
        code_match <= (edge_next == EDGE_RST_CLOSE) && !chop && ({cf, c0} == code_early);

    // ------------------------------------------------------------------------
    // State, tick and phase outputs
    // ------------------------------------------------------------------------
    // The tick counter has no reset because the wake edge loads it.

    always_ff @(posedge gclk)
        if (state_off || state_illegal) tick <= EDGE_AZ_CLOSE;
        else                            tick <= edge_next;

    always_ff @(posedge gclk or negedge por_n)
        if (!por_n) begin
            {bias_en, first, ready}  <= 3'b000;
            {az, rst, exc, xa, xb}   <= 5'b00000;
            {chop, valid}            <= 2'b00;
            {cf_code, c0_code}       <= 7'd0;
        end else if (state_off || state_illegal) begin
            // Wake edge is edge 0 of period 1
            if (act_on && !state_illegal) begin
                {bias_en, first, ready} <= 3'b110;
                {az, rst}               <= 2'b11;
            end else begin
                {bias_en, first, ready} <= 3'b000;
                {az, rst}               <= 2'b00;
            end
            {exc, xa, xb}      <= 3'b000;
            {chop, valid}      <= 2'b00;
            {cf_code, c0_code} <= 7'd0;
        end else if (act_off) begin
            {bias_en, first, ready}  <= 3'b000;
            {az, rst, exc, xa, xb}   <= 5'b00000;
            {chop, valid}            <= 2'b00;
            {cf_code, c0_code}       <= 7'd0;
        end else begin
            case (edge_next)
                EDGE_AZ_CLOSE:   az <= 1'b1;
                EDGE_RST_CLOSE:  rst <= 1'b1;
                EDGE_EXC_FALL: begin
                    exc <= 1'b0;
                    if (code_match) {cf_code, c0_code} <= code_early;
                end
                EDGE_XBAR_OPEN:  {xa, xb} <= 2'b00;
                EDGE_XBAR_CLOSE: begin
                    chop <= ~chop;
                    xa   <=  chop;
                    xb   <= ~chop;
                end
                // Period 1 keeps RST and AZ closed to its end. AZ opens a
                // cycle before RST, so the reset levels are sampled while RST
                // holds the summing nodes and Gp integrates only from RST
                // opening to the delayed excitation step.
                EDGE_AZ_OPEN:    if (!first) az <= 1'b0;
                EDGE_RST_OPEN: begin
                    if (!first) rst <= 1'b0;
                    exc <= 1'b1;
                end
                // CHOP is 1 in period 3, so READY rises there
                EDGE_VALID_RISE: begin
                    valid <= ~first;
                    if (!first && chop) ready <= 1'b1;
                end
                EDGE_VALID_FALL: begin
                    valid <= 1'b0;
                    first <= 1'b0;
                end
                default: ;
            endcase
        end

    // ------------------------------------------------------------------------
    // Code outputs
    // ------------------------------------------------------------------------

    assign cfs[1] = |cf_code;
    assign cfs[2] = cf_code[1];
    assign cfs[3] = &cf_code;
    assign c0s    = c0_code;

endmodule
