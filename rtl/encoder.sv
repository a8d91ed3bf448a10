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

    // circular fine code
    logic [3:0] fine_ones;
    logic       fine_odd;
    logic [2:0] position;

    always_comb begin
        fine_ones = '0;
        for (int i = 0; i < 8; i++)
            fine_ones = fine_ones + 4'(fine_q[i]);
        fine_odd = ~fine_q[0];
        if (fine_odd)
            position = 3'(4'd7 - fine_ones);
        else
            position = 3'(fine_ones - 4'd1);
    end

    // coarse fold, corrected to the fine parity
    logic [3:0] coarse_fold;
    logic signed [4:0] fold;

    always_comb begin
        coarse_fold = '0;
        for (int i = 1; i < 8; i++)
            coarse_fold = coarse_fold + 4'(coarse_q[i]);
        fold = 5'(coarse_fold);
        if (coarse_fold[0] != fine_odd)
            fold = position[2] ? fold - 5'sd1 : fold + 5'sd1;
    end

    logic [5:0] binary;

    always_comb begin
        if (under_q || fold < 0)
            binary = 6'd0;
        else if (over_q || fold > 7)
            binary = 6'd63;
        else
            binary = {fold[2:0], position};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= binary;
    end

endmodule
