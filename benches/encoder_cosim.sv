`timescale 1ns / 1ps

// one vector each way, because the co-simulation bridge maps its pins by
// position, first pin to the leftmost bit, so the ranges ascend
module encoder_cosim (
    input  logic [0:18] pins,
    output logic [0:5]  bits
);

    logic [5:0] code;

    encoder core (
        .clk    (pins[0]),
        .rst_n  (pins[1]),
        .fine   ({pins[9], pins[8], pins[7], pins[6], pins[5], pins[4], pins[3], pins[2]}),
        .coarse ({pins[16], pins[15], pins[14], pins[13], pins[12], pins[11], pins[10]}),
        .under  (pins[17]),
        .over   (pins[18]),
        .code   (code)
    );

    assign bits = {code[0], code[1], code[2], code[3], code[4], code[5]};

endmodule
