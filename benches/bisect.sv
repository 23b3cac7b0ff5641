// Transition search for the offset bench

`timescale 1ns / 1ps

// The search starts from the middle word and moves FIRST_STEP words first, so it
// reaches FIRST_STEP * 2 - 1 words either way in log2(FIRST_STEP) + 2 conversions.
module bisect #(
    parameter int          WIDTH      = 9,
    parameter int          FIRST_STEP = 16,
    parameter logic [9:0]  TARGET     = 10'd2,
    parameter int          LEAD       = 8,
    parameter int          GAP        = 1,
    parameter int          PULSE      = 3
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             busy,
    input  logic             eoc,
    input  logic [9:0]       code,
    output logic             start,
    output logic             done,
    output logic [WIDTH-1:0] word
);

    typedef enum logic [1:0] {WAIT, PULSE_HIGH, CONVERT, FINISHED} state_t;

    state_t           state;
    logic [3:0]       count;
    logic [WIDTH-1:0] step;
    logic [3:0]       wait_last;
    logic             first;
    logic             eoc_last;
    logic             eoc_rise;

    assign eoc_rise  = eoc & ~eoc_last;
    assign wait_last = first ? 4'(LEAD) : 4'(GAP);

    // Move the word after each code and pace the START pulses
    // START rises GAP clocks after the controller has returned to idle, so its
    // two-flop synchronizer cannot deliver the edge while the controller is still in DONE.
    // The first one waits LEAD clocks for the controller's reset synchronizer.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state    <= WAIT;
            count    <= '0;
            step     <= WIDTH'(FIRST_STEP);
            word     <= WIDTH'(1) << (WIDTH - 1);
            first    <= 1'b1;
            eoc_last <= 1'b0;
            start    <= 1'b0;
            done     <= 1'b0;
        end else begin
            eoc_last <= eoc;
            case (state)
                WAIT:
                    if (count == wait_last && !busy) begin
                        state <= PULSE_HIGH;
                        count <= '0;
                        first <= 1'b0;
                        start <= 1'b1;
                    end else if (count != wait_last) begin
                        count <= count + 4'd1;
                    end
                PULSE_HIGH:
                    if (count == 4'(PULSE - 1)) begin
                        state <= CONVERT;
                        count <= '0;
                        start <= 1'b0;
                    end else begin
                        count <= count + 4'd1;
                    end
                CONVERT:
                    if (eoc_rise) begin
                        if (code >= TARGET)
                            word <= word - step;
                        else
                            word <= word + step;
                        step <= step >> 1;
                        if (step == '0) begin
                            state <= FINISHED;
                            done  <= 1'b1;
                        end else begin
                            state <= WAIT;
                        end
                    end
                default:
                    state <= FINISHED;
            endcase
        end

endmodule

// Run the controller and the search in one d_cosim image
// ngspice's Icarus library runs one image a process, and this build of ngspice
// stops with a segmentation fault when a deck holds two d_cosim instances of any kind.
// The outputs are split in two vectors, because one of 42 bits hung the co-simulation.
// The controller's outputs come from its own wrapper, whose input vector takes START
// from the search, and the first net in a d_cosim list is the MSB.
module bisect_cosim (
    input  logic [4:0]  in,
    output logic [30:0] out,
    output logic [10:0] found
);

    logic       start, busy, eoc;
    logic [9:0] code;
    logic [8:0] word;

    dsadc_ctrl_cosim ctrl (
        .in  ({in[4:3], start, in[2:0]}),
        .out (out)
    );

    // Take the controller's results back in bit order
    assign busy = out[15];
    assign eoc  = out[14];
    assign code = {out[16], out[17], out[18], out[19], out[20],
                   out[21], out[22], out[23], out[24], out[25]};

    bisect search (
        .clk   (in[4]),
        .rst_n (in[3]),
        .busy  (busy),
        .eoc   (eoc),
        .code  (code),
        .start (start),
        .done  (found[9]),
        .word  (word)
    );

    // Reverse the word so that bit 0 comes first in the d_cosim list
    assign found[10] = start;
    assign found[8:0] = {word[0], word[1], word[2], word[3], word[4], word[5], word[6], word[7], word[8]};

endmodule
