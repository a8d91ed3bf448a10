`timescale 1ns / 1ps

module encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] fine,
    input  logic [7:1] coarse,
    input  logic       under,
    input  logic       over,
    output logic [5:0] code
);

    logic [7:0] fine_q;
    logic [7:1] coarse_q;
    logic       under_q, over_q;

    // capture on the falling edge, half a cycle after the comparators latched
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_q   <= '0;
            coarse_q <= '0;
            under_q  <= 1'b0;
            over_q   <= 1'b0;
        end else begin
            fine_q   <= fine;
            coarse_q <= coarse;
            under_q  <= under;
            over_q   <= over;
        end
    end

    function automatic logic [3:0] ones(input logic [7:0] bits);
        ones = '0;
        for (int i = 0; i < 8; i++)
            ones = ones + 4'(bits[i]);
    endfunction

    // circular fine code: fine[0] is low in odd folds
    logic       fine_odd;
    logic [3:0] fine_ones;
    logic [2:0] position;

    assign fine_odd  = ~fine_q[0];
    assign fine_ones = ones(fine_q);
    assign position  = fine_odd ? 3'(4'd7 - fine_ones) : 3'(fine_ones - 4'd1);

    // coarse fold, moved to the fine parity towards the nearer boundary
    logic [3:0]        coarse_fold;
    logic              parity_wrong;
    logic              upper_half;
    logic signed [4:0] fold;

    assign coarse_fold  = ones({coarse_q, 1'b0});
    assign parity_wrong = coarse_fold[0] ^ fine_odd;
    assign upper_half   = position[2];
    assign fold = !parity_wrong ? 5'(coarse_fold)
                : upper_half    ? 5'(coarse_fold) - 5'sd1
                :                 5'(coarse_fold) + 5'sd1;

    logic [5:0] binary;

    assign binary = (under_q || fold < 0) ? 6'd0
                  : (over_q || fold > 7)  ? 6'd63
                  : {fold[2:0], position};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= binary;
    end

endmodule
