// GIRTH conversion control

`timescale 1ns/1ps

module girth_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc,
    output logic        en,
    output logic        osc_en,
    output logic [12:0] code,
    output logic        busy,
    output logic        done,
    output logic        error
);

    localparam int WAKE_CYCLES  = 800;
    localparam int TRIPS        = 32;
    localparam int GAP_LIMIT    = 256;
    localparam int TOTAL_LIMIT  = 4000;
    localparam int CODE_LOW     = 1024;
    localparam int CODE_HIGH    = 8190;
    localparam int CODE_FULL    = 8191;

    typedef enum logic [1:0] {IDLE, WAKE, FIRST, MEASURE} state_t;

    logic        start_meta, start_sync, start_last;
    logic        start_request;
    logic        gated_clk;
    state_t      state;
    logic [11:0] timer;
    logic [7:0]  gap;
    logic [12:0] count;
    logic [12:0] count_next;
    logic [5:0]  trips;
    logic        osc_meta, osc_sync, osc_last;
    logic        osc_edge;
    logic        watchdog;
    logic        in_range;

    // synchronise start on the free clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end

    assign start_request = start_sync & ~start_last;

    // gate the clock with the kit's integrated clock-gate cell
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(start_request | busy),
        .GCLK(gated_clk)
    );

    // synchronise osc and mark both edges
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_last <= 1'b0;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
            osc_last <= osc_sync;
        end

    assign osc_edge = osc_sync ^ osc_last;

    // The gap watchdog also runs from osc_en to the first edge, so a stalled oscillator ends after 32 us.
    assign count_next = (count == 13'(CODE_FULL)) ? count : count + 13'd1;
    assign in_range   = (count_next >= 13'(CODE_LOW)) && (count_next <= 13'(CODE_HIGH));
    assign watchdog   = (state == FIRST || state == MEASURE) &&
                        ((!osc_edge && gap == 8'(GAP_LIMIT - 1)) || timer == 12'(TOTAL_LIMIT - 1));

    // sequence one conversion
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            state  <= IDLE;
            timer  <= '0;
            gap    <= '0;
            count  <= '0;
            trips  <= '0;
            en     <= 1'b0;
            osc_en <= 1'b0;
            busy   <= 1'b0;
            done   <= 1'b0;
            error  <= 1'b0;
            code   <= '0;
        end else begin
            case (state)
                IDLE:
                    if (start_request) begin
                        state <= WAKE;
                        timer <= '0;
                        busy  <= 1'b1;
                        en    <= 1'b1;
                        done  <= 1'b0;
                        error <= 1'b0;
                        code  <= '0;
                    end

                WAKE:
                    if (timer == 12'(WAKE_CYCLES - 1)) begin
                        state  <= FIRST;
                        timer  <= '0;
                        gap    <= '0;
                        osc_en <= 1'b1;
                    end else begin
                        timer <= timer + 12'd1;
                    end

                FIRST, MEASURE: begin
                    timer <= timer + 12'd1;
                    gap   <= osc_edge ? 8'd0 : gap + 8'd1;
                    count <= (state == FIRST) ? 13'd0 : count_next;
                    if (osc_edge) begin
                        state <= MEASURE;
                        trips <= (state == FIRST) ? 6'd0 : trips + 6'd1;
                    end

                    if (state == MEASURE && osc_edge && trips == 6'(TRIPS - 1)) begin
                        state  <= IDLE;
                        busy   <= 1'b0;
                        en     <= 1'b0;
                        osc_en <= 1'b0;
                        done   <= 1'b1;
                        error  <= !in_range;
                        code   <= count_next;
                    end else if (watchdog) begin
                        state  <= IDLE;
                        busy   <= 1'b0;
                        en     <= 1'b0;
                        osc_en <= 1'b0;
                        done   <= 1'b1;
                        error  <= 1'b1;
                        code   <= 13'(CODE_FULL);
                    end
                end
            endcase
        end

endmodule
