// dsadc controller for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector, because Verilator's port generator
// reorders separate ports. The first net in a d_cosim list is the MSB.
module dsadc_ctrl_cosim (
    input  logic [4:0]  in,
    output logic [16:0] out
);

    logic [9:0] code;

    dsadc_ctrl ctrl (
        .clk     (in[4]),
        .rst_n   (in[3]),
        .start   (in[2]),
        .mode    (in[1]),
        .cmp     (in[0]),
        .phi_rst (out[16]),
        .phi_in  (out[15]),
        .phi_ref (out[14]),
        .sel64   (out[13]),
        .cmp_en  (out[12]),
        .code    (code),
        .busy    (out[1]),
        .eoc     (out[0])
    );

    // Reverse CODE so that code0 comes first in the d_cosim list
    assign out[11:2] = {code[0], code[1], code[2], code[3], code[4],
                        code[5], code[6], code[7], code[8], code[9]};

endmodule
