// dsadc conversion controller

`timescale 1ns / 1ps

module dsadc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       cmp,
    output logic       phi_rst,
    output logic       phi_in,
    output logic       phi_ref,
    output logic       sel64,
    output logic       cmp_en,
    output logic [9:0] code,
    output logic       busy,
    output logic       eoc
);

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        HOLD,
        RUNUP,
        GAP,
        RUNDOWN_FIRST,
        RUNDOWN,
        DONE
    } state_t;

    localparam logic [10:0] RESET_LAST      = 11'd15;
    localparam logic [10:0] RUNUP_LAST_64   = 11'd63;
    localparam logic [10:0] RUNUP_LAST_1024 = 11'd1023;
    localparam logic [10:0] LIMIT_64        = 11'd127;
    localparam logic [10:0] LIMIT_1024      = 11'd1023;

    logic        reset_meta, reset_sync;
    logic        start_meta, start_sync, start_last;
    logic        start_rise;
    state_t      state, state_next;
    logic [10:0] count, count_next;
    logic [10:0] runup_last, limit;

    // Release reset synchronously
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_meta, reset_sync} <= 2'b00;
        else        {reset_meta, reset_sync} <= {1'b1, reset_meta};

    // Synchronize START and find its rising edge
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) {start_meta, start_sync, start_last} <= 3'b000;
        else             {start_meta, start_sync, start_last} <= {start, start_meta, start_sync};

    assign start_rise = start_sync & ~start_last;

    // Select phase lengths for the latched mode
    assign runup_last = sel64 ? RUNUP_LAST_64 : RUNUP_LAST_1024;
    assign limit      = sel64 ? LIMIT_64 : LIMIT_1024;

    // Sequence the phases
    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            IDLE:
                if (start_rise) begin
                    state_next = RESET;
                    count_next = '0;
                end
            RESET:
                if (count == RESET_LAST) begin
                    state_next = HOLD;
                    count_next = '0;
                end else begin
                    count_next = count + 11'd1;
                end
            HOLD:
                state_next = RUNUP;
            RUNUP:
                if (count == runup_last) begin
                    state_next = GAP;
                    count_next = '0;
                end else begin
                    count_next = count + 11'd1;
                end
            GAP:
                state_next = RUNDOWN_FIRST;
            // The latch output seen at the first run-down edge predates any
            // decision of this run-down, so it is skipped.
            RUNDOWN_FIRST:
                state_next = RUNDOWN;
            // cmp comes straight from the comparator's SR latch, which settles
            // within the clock, so it is sampled without a synchronizer.
            RUNDOWN:
                if (cmp) begin
                    state_next = DONE;
                end else begin
                    count_next = count + 11'd1;
                    if (count_next == limit)
                        state_next = DONE;
                end
            DONE:
                state_next = IDLE;
        endcase
    end

    // Register state and switch controls
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            state   <= IDLE;
            count   <= '0;
            phi_rst <= 1'b1;
            phi_in  <= 1'b0;
            phi_ref <= 1'b0;
            cmp_en  <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            phi_rst <= state_next == IDLE || state_next == RESET || state_next == DONE;
            phi_in  <= state_next == RUNUP;
            phi_ref <= state_next == RUNDOWN_FIRST || state_next == RUNDOWN;
            cmp_en  <= state_next == RUNDOWN_FIRST || state_next == RUNDOWN;
        end

    // Register mode and results
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            sel64 <= 1'b0;
            code  <= '0;
            busy  <= 1'b0;
            eoc   <= 1'b0;
        end else if (state == IDLE && start_rise) begin
            sel64 <= mode;
            code  <= '0;
            busy  <= 1'b1;
            eoc   <= 1'b0;
        end else if (state == DONE) begin
            code  <= count > 11'd1023 ? 10'd1023 : count[9:0];
            busy  <= 1'b0;
            eoc   <= 1'b1;
        end

endmodule
