`timescale 1ns / 1ps

module model_bench;

    localparam real PERIOD_NS = 50.0;
    localparam real STEP_NS = 0.25;
    localparam real PI = 3.141592653589793;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.8;
    logic [5:0] code;
    logic [7:0] fine;
    logic [7:1] coarse;
    logic       under, over;

    putfold_model dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .vin          (vin),
        .flip         (8'h00),
        .coarse_shift (0.0),
        .fine         (fine),
        .coarse       (coarse),
        .under        (under),
        .over         (over),
        .code         (code)
    );

    // record settings
    string mode, out;
    int    samples;
    real   fin_hz, centre, amplitude, first, last;
    real   start_ns;

    always #(PERIOD_NS / 2) clk = ~clk;

    // the sine is evaluated every step, so the model's poles see it as the chain does
    always #(STEP_NS) if (mode == "sine")
        vin = centre + amplitude * $sin(2.0 * PI * fin_hz * ($realtime - start_ns) * 1e-9);

    initial begin
        int  file;
        real sampled;
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out)
            || !$value$plusargs("samples=%d", samples))
            $fatal(1, "model_bench: +mode, +out and +samples are needed");
        if (mode == "sine") begin
            if (!$value$plusargs("fin=%f", fin_hz) || !$value$plusargs("centre=%f", centre)
                || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "model_bench: a sine needs +fin, +centre and +amplitude");
        end else if (mode == "sweep") begin
            if (!$value$plusargs("first=%f", first) || !$value$plusargs("last=%f", last))
                $fatal(1, "model_bench: a sweep needs +first and +last");
            vin = first;
        end else
            $fatal(1, "model_bench: unknown mode %s", mode);

        file = $fopen(out, "w");
        if (file == 0)
            $fatal(1, "model_bench: cannot write %s", out);

        // reset over two cycles, then the first sample on the third rising edge
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;
        start_ns = $realtime + 3 * PERIOD_NS / 4;
        @(posedge clk);
        $fwrite(file, "vin code\n");
        for (int n = 0; n < samples; n++) begin
            sampled = vin;
            #1;
            if (mode == "sweep")
                vin = first + (last - first) * (n + 1) / (samples - 1);
            @(posedge clk);
            #1 $fwrite(file, "%.9f %0d\n", sampled, code);
        end
        $fclose(file);
        $finish;
    end

endmodule
