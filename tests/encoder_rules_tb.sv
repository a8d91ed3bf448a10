`timescale 1ns / 1ps

// every comparator word through the encoder, one registered code a line
module encoder_rules_tb;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic [7:0] fine = '0;
    logic [7:1] coarse = '0;
    logic       under = 1'b0;
    logic       over = 1'b0;
    logic [5:0] code;

    encoder dut (.clk, .rst_n, .fine, .coarse, .under, .over, .code);

    initial begin
        #1 rst_n = 1'b1;
        for (int word = 0; word < (1 << 17); word++) begin
            {over, under, coarse, fine} = 17'(word);
            #5 clk = 1'b0;
            #5 clk = 1'b1;
            #1 $display("%0d %0d", word, code);
        end
        $finish;
    end

endmodule
