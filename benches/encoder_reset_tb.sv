`timescale 1ns / 1ps

module encoder_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int  HELD = 4;
    localparam int  EDGES = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] fine;
    logic [7:1] coarse;
    logic       under;
    logic       over;
    logic [5:0] code;
    int         unknowns = 0;
    int         samples = 0;

    encoder dut (.clk, .rst_n, .fine, .coarse, .under, .over, .code);

    always #(PERIOD / 2) clk = ~clk;

    // comparator words of codes 0, 9, 22, 45, 63 and of both range flags
    logic [16:0] words[7] = '{
        {1'b0, 1'b0, 7'b0000000, 8'b00000001},
        {1'b0, 1'b0, 7'b0000001, 8'b11111100},
        {1'b0, 1'b0, 7'b0000011, 8'b01111111},
        {1'b0, 1'b0, 7'b0011111, 8'b11000000},
        {1'b0, 1'b0, 7'b1111111, 8'b00000000},
        {1'b0, 1'b1, 7'b0000000, 8'b10000000},
        {1'b1, 1'b0, 7'b1111111, 8'b00000001}
    };

    task automatic count(input string moment);
        int bits = 0;
        for (int i = 0; i < 6; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1)
                bits++;
        unknowns += bits;
        samples++;
        if (bits > 0)
            $display("unknown: %0d output bits at %s, code %b, %0t", bits, moment, code, $time);
    endtask

    // The inputs carry known words from the release on, and it falls between a falling and
    // a rising edge. So the first code after it comes from the reset values alone, and no
    // later code can be unknown through an input captured after the release.
    task automatic reset_round(input logic [16:0] held);
        {over, under, coarse, fine} = held;
        rst_n = 1'b0;
        repeat (HELD) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        count("the release, reset still asserted");
        rst_n = 1'b1;
        {over, under, coarse, fine} = words[0];

        for (int cycle = 0; cycle < EDGES; cycle++) begin
            @(posedge clk);
            #1;
            count($sformatf("rising edge %0d after the release", cycle + 1));
            #(PERIOD / 4);
            {over, under, coarse, fine} = words[(cycle + 1) % 7];
        end
    endtask

    initial begin
        reset_round('x);

        // asserted again from a running state, asynchronously and with the inputs floating
        #(PERIOD / 8);
        reset_round('z);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
