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

    // circular fine code, 16 states over two folds
    // Even fold, position p: fine[p:0] high. Odd fold, position p: fine[p:0] low.
    function automatic logic [7:0] pattern(input int state);
        pattern = state < 8 ? 8'((9'd1 << (state + 1)) - 9'd1)
                            : ~8'((9'd1 << (state - 7)) - 9'd1);
    endfunction

    // nearest state to the whole code. A state whose two neighbours tie as
    // nearest wins, because one comparator out of order leaves exactly that
    // tie, so it moves the code by one LSB at most. Otherwise the lowest.
    function automatic logic [3:0] nearest(input logic [7:0] bits);
        logic [15:0][3:0] distance;
        logic [3:0]       least;
        logic             found;
        least = 4'd8;
        for (int state = 0; state < 16; state++) begin
            distance[state] = ones(bits ^ pattern(state));
            if (distance[state] < least)
                least = distance[state];
        end
        found   = 1'b0;
        nearest = '0;
        for (int state = 0; state < 16; state++)
            if (!found && distance[(state + 15) % 16] == least && distance[(state + 1) % 16] == least) begin
                found   = 1'b1;
                nearest = 4'(state);
            end
        for (int state = 0; state < 16; state++)
            if (!found && distance[state] == least) begin
                found   = 1'b1;
                nearest = 4'(state);
            end
    endfunction

    logic [3:0] fine_state;
    logic       fine_odd;
    logic [2:0] position;

    assign fine_state = nearest(fine_q);
    assign fine_odd   = fine_state[3];
    assign position   = fine_state[2:0];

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
