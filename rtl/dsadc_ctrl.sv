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
    output logic       eoc,
    input  logic       az,
    output logic       phi_az,
    output logic [5:0] trim_plate,
    output logic [6:0] trim
);

    typedef enum logic [3:0] {
        IDLE,
        RESET,
        HOLD,
        RUNUP,
        GAP,
        RUNDOWN_FIRST,
        RUNDOWN,
        DONE,
        AUTOZERO_RESET,
        AUTOZERO_HOLD,
        AUTOZERO_INTEGRATE,
        AUTOZERO_QUIET,
        AUTOZERO_EVALUATE
    } state_t;

    localparam logic [10:0] RESET_LAST      = 11'd15;
    localparam logic [10:0] RUNUP_LAST_64   = 11'd63;
    localparam logic [10:0] RUNUP_LAST_1024 = 11'd1023;
    localparam logic [10:0] LIMIT_64        = 11'd127;
    localparam logic [10:0] LIMIT_1024      = 11'd1023;
    localparam logic [10:0] AUTOZERO_LAST   = 11'd63;
    localparam logic [10:0] QUIET_LAST      = 11'd3;
    localparam logic [2:0]  SEARCH_LAST     = 3'd6;

    // Lag trim of the 64-count run-down, in signed trim LSBs
    // It cancels the comparator's short lag there, about 1.0 mV at the input at tt, and was
    // set from the trimmed offset of the nominal part at tt, ss_cold and ff_hot. Keep it within
    // +-64 so that the plates' sum fits in eight bits.
    localparam int          LAG_TRIM_64     = -11;

    logic        reset_meta, reset_sync;
    logic        start_meta, start_sync, start_last;
    logic        start_rise;
    state_t      state, state_next;
    logic [10:0] count, count_next;
    logic [10:0] runup_last, limit;
    logic        calibrated, calibrated_next, calibrate;
    logic        sign, sign_next;
    logic [5:0]  magnitude, magnitude_next;
    logic [2:0]  step, step_next;
    logic        moved;
    logic        mode_held;
    logic        lag_trimmed;
    logic signed [7:0] plate_sum;
    logic        plate_sign;
    logic [5:0]  plate_magnitude;
    logic        reference, reference_late;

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

    // Calibrate at the first AZ conversion after reset or after an AZ = 0 conversion
    assign calibrate = az & ~calibrated;

    // Sequence the phases
    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            IDLE:
                if (start_rise) begin
                    if (calibrate)
                        state_next = AUTOZERO_RESET;
                    else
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
            AUTOZERO_RESET:
                if (count == RESET_LAST) begin
                    state_next = AUTOZERO_HOLD;
                    count_next = '0;
                end else begin
                    count_next = count + 11'd1;
                end
            AUTOZERO_HOLD:
                state_next = AUTOZERO_INTEGRATE;
            AUTOZERO_INTEGRATE:
                if (count == AUTOZERO_LAST) begin
                    state_next = AUTOZERO_QUIET;
                    count_next = '0;
                end else begin
                    count_next = count + 11'd1;
                end
            AUTOZERO_QUIET:
                if (count == QUIET_LAST) begin
                    state_next = AUTOZERO_EVALUATE;
                    count_next = '0;
                end else begin
                    count_next = count + 11'd1;
                end
            // The latch evaluates as cmp_en rises in the high half of the clock,
            // so its decision is read at the very next edge.
            AUTOZERO_EVALUATE:
                if (step == SEARCH_LAST)
                    state_next = RESET;
                else
                    state_next = AUTOZERO_RESET;
            default:
                state_next = IDLE;
        endcase
    end

    // Search the trim word, sign first
    // The search keeps a magnitude bit while the decision still matches the
    // first one, which was taken with word 0 and stored inverted as the sign.
    always_comb begin
        sign_next       = sign;
        magnitude_next  = magnitude;
        step_next       = step;
        calibrated_next = calibrated;
        if (state == IDLE && start_rise && !(az && calibrated)) begin
            sign_next       = 1'b0;
            magnitude_next  = '0;
            step_next       = '0;
            calibrated_next = 1'b0;
        end else if (state == AUTOZERO_EVALUATE) begin
            if (step == '0)
                sign_next = ~cmp;
            else if (cmp == sign)
                magnitude_next = magnitude & ~(6'b100000 >> (step - 3'd1));
            magnitude_next = magnitude_next | (6'b100000 >> step);
            step_next      = step + 3'd1;
            if (step == SEARCH_LAST) begin
                calibrated_next = 1'b1;

                // The search stops short of the threshold on either side, so a negative word
                // takes one LSB more. Every residual then lies on the same side, which halves
                // its spread and leaves a mean of half an LSB for the lag trim to take.
                if (sign && magnitude_next != 6'd63)
                    magnitude_next = magnitude_next + 6'd1;
            end
        end
    end

    // Move the trim plates from the hold clock on
    assign moved = state == AUTOZERO_HOLD || state == AUTOZERO_INTEGRATE || state == AUTOZERO_QUIET ||
                   state == AUTOZERO_EVALUATE || state == HOLD || state == RUNUP || state == GAP ||
                   state == RUNDOWN_FIRST || state == RUNDOWN;

    // Register state and switch controls
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            state      <= IDLE;
            count      <= '0;
            phi_rst    <= 1'b1;
            phi_in     <= 1'b0;
            reference  <= 1'b0;
            cmp_en     <= 1'b0;
            phi_az     <= 1'b0;
        end else begin
            state      <= state_next;
            count      <= count_next;
            phi_rst    <= state_next == IDLE || state_next == RESET || state_next == DONE ||
                          state_next == AUTOZERO_RESET;
            phi_in     <= state_next == RUNUP;
            reference  <= state_next == RUNDOWN_FIRST || state_next == RUNDOWN;
            cmp_en     <= state_next == RUNDOWN_FIRST || state_next == RUNDOWN ||
                          state_next == AUTOZERO_EVALUATE;
            phi_az     <= state_next == AUTOZERO_INTEGRATE;
        end

    // Delay the run-down's start by half a clock in 64-count mode
    // The comparator's lag there is short, so the controller supplies the half clock after the
    // crossing that makes the count round. phi_ref rises with the falling-edge copy and falls with
    // the rising-edge register, and sel64 only moves while phi_rst is on, so the gate cannot glitch.
    always_ff @(negedge clk or negedge reset_sync)
        if (!reset_sync) reference_late <= 1'b0;
        else             reference_late <= reference;

    assign phi_ref = reference & (reference_late | ~sel64);

    // Add the lag trim to the held word in 64-count conversions
    // The auto-zero cycles keep the search's trial words alone. The trim is added to the magnitude
    // with its sign turned by the word's, so that one adder serves both signs and the block still
    // fits its core.
    assign lag_trimmed = mode_held && (state == RESET || state == HOLD || state == RUNUP || state == GAP ||
                                       state == RUNDOWN_FIRST || state == RUNDOWN);

    always_comb begin
        plate_sum       = $signed({2'b00, magnitude}) +
                          (lag_trimmed ? (sign ? -8'(LAG_TRIM_64) : 8'(LAG_TRIM_64)) : 8'sd0);
        plate_sign      = sign ^ (plate_sum < 0);
        plate_magnitude = plate_sum < 0 ? (plate_sum < -8'sd63 ? 6'd63 : 6'(-plate_sum))
                                        : (plate_sum > 8'sd63 ? 6'd63 : 6'(plate_sum));
    end

    // Drive the trim plates on the falling edge
    // The plates then move in the middle of the hold clock, after the reset switch has opened and
    // before an input switch closes, so that their whole charge lands on the capacitor.
    always_ff @(negedge clk or negedge reset_sync)
        if (!reset_sync) trim_plate <= '0;
        else             trim_plate <= plate_magnitude & {6{plate_sign ? moved : ~moved}};

    // Register the trim word and the search
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            calibrated <= 1'b0;
            sign       <= 1'b0;
            magnitude  <= '0;
            step       <= '0;
        end else begin
            calibrated <= calibrated_next;
            sign       <= sign_next;
            magnitude  <= magnitude_next;
            step       <= step_next;
        end

    // Register mode and results
    // sel64 stays high through the auto-zero cycles and takes the held mode
    // inside the conversion's own reset, so it only moves while phi_rst is on.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            sel64     <= 1'b0;
            mode_held <= 1'b0;
            code      <= '0;
            trim      <= '0;
            busy      <= 1'b0;
            eoc       <= 1'b0;
        end else if (state == IDLE && start_rise) begin
            sel64     <= calibrate ? 1'b1 : mode;
            mode_held <= mode;
            code      <= '0;
            trim      <= '0;
            busy      <= 1'b1;
            eoc       <= 1'b0;
        end else if (state == RESET) begin
            sel64     <= mode_held;
        end else if (state == DONE) begin
            code      <= count > 11'd1023 ? 10'd1023 : count[9:0];
            trim      <= {sign, magnitude};
            busy      <= 1'b0;
            eoc       <= 1'b1;
        end

endmodule
