// dsadc controller for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector, because Verilator's port generator
// reorders separate ports. The first net in a d_cosim list is the MSB.
module dsadc_ctrl_cosim (
    input  logic [5:0]  in,
    output logic [30:0] out
);

    logic [9:0] code;
    logic [5:0] trim_plate;
    logic [6:0] trim;

    dsadc_ctrl ctrl (
        .clk        (in[5]),
        .rst_n      (in[4]),
        .start      (in[3]),
        .mode       (in[2]),
        .cmp        (in[1]),
        .phi_rst    (out[30]),
        .phi_in     (out[29]),
        .phi_ref    (out[28]),
        .sel64      (out[27]),
        .cmp_en     (out[26]),
        .code       (code),
        .busy       (out[15]),
        .eoc        (out[14]),
        .az         (in[0]),
        .phi_az     (out[13]),
        .trim_plate (trim_plate),
        .trim       (trim)
    );

    // Reverse the buses so that bit 0 comes first in the d_cosim list
    assign out[25:16] = {code[0], code[1], code[2], code[3], code[4],
                         code[5], code[6], code[7], code[8], code[9]};
    assign out[12:7]  = {trim_plate[0], trim_plate[1], trim_plate[2],
                         trim_plate[3], trim_plate[4], trim_plate[5]};
    assign out[6:0]   = {trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], trim[6]};

endmodule
