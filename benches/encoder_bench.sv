`timescale 1ns / 1ps

module encoder_bench;

    localparam real PERIOD = 50.0;
    localparam real STEP = 1e-3;
    localparam real MARGIN = 10e-3;
    localparam real EDGE = 10e-6;
    localparam real NEAR = 1e-6;
    localparam real COARSE_ERROR = 9.5e-3;
    localparam int  WATCHDOG = 20000;
    localparam int  SHOWN = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic [7:0] flip = '0;
    real        coarse_shift = 0.0;
    logic [7:0] fine;
    logic [7:1] coarse;
    logic       under;
    logic       over;
    logic [5:0] code;

    putfold_model dut (.clk, .rst_n, .vin, .flip, .coarse_shift, .fine, .coarse, .under, .over, .code);

    always #(PERIOD / 2) clk = ~clk;

    // watchdog
    int cycles = 0;
    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (cycles >= WATCHDOG) begin
            $display("watchdog: stopped after %0d cycles", cycles);
            $finish;
        end
    end

    real transitions[1:63];
    real vdd;
    real low;
    real high;
    int  checks = 0;
    int  failures = 0;
    int  skipped = 0;
    bit  expected_seen[64];
    bit  under_seen[2];
    bit  over_seen[2];

    function automatic real file_value(input string path, input string wanted);
        string line;
        string name;
        real   value;
        int    file;
        file_value = -1.0;
        file = $fopen(path, "r");
        if (file == 0)
            return file_value;
        while ($fgets(line, file) > 0)
            if ($sscanf(line, "%s %f", name, value) == 2 && name == wanted)
                file_value = value;
        $fclose(file);
    endfunction

    function automatic int expected_code(input real voltage);
        expected_code = 0;
        for (int k = 1; k < 64; k++)
            if (transitions[k] <= voltage)
                expected_code++;
    endfunction

    function automatic bit near_transition(input real voltage);
        near_transition = 1'b0;
        for (int k = 1; k < 64; k++)
            if (voltage > transitions[k] - NEAR && voltage < transitions[k] + NEAR)
                near_transition = 1'b1;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("fail %s", message);
    endtask

    // the code read after each edge belongs to the conversion before
    bit    pending = 1'b0;
    real   pending_vin;
    int    pending_tolerance;
    string pending_phase;

    task automatic convert(input real voltage, input logic [7:0] bits, input int tolerance, input string phase);
        int expected;
        int difference;
        vin = voltage;
        flip = bits;
        @(posedge clk);
        #1;

        if (pending && pending_tolerance >= 0) begin
            if (near_transition(pending_vin)) begin
                skipped++;
            end else begin
                expected = expected_code(pending_vin);
                difference = int'(code) - expected;
                checks++;
                if (difference > pending_tolerance || difference < -pending_tolerance)
                    fail($sformatf("%s: vin %.6f V, expected %0d, received %0d", pending_phase, pending_vin,
                                   expected, code));
                if (pending_tolerance == 0)
                    expected_seen[expected] = 1'b1;
            end
        end

        under_seen[under] = 1'b1;
        over_seen[over] = 1'b1;
        pending = 1'b1;
        pending_vin = voltage;
        pending_tolerance = tolerance;
        pending_phase = phase;
    endtask

    // unchecked conversions at the start of a sweep, after a jump in vin
    task automatic settle(input real voltage);
        repeat (2) convert(voltage, '0, -1, "settle");
    endtask

    // a bubble on every second conversion, its neighbours checked exactly
    task automatic bubble_sweep(input int comparator);
        settle(low);
        for (int index = 0; low + index * STEP <= high; index++)
            if (index % 2 == 1)
                convert(low + index * STEP, 8'(1 << comparator), 1, $sformatf("bubble fine[%0d]", comparator));
            else
                convert(low + index * STEP, '0, 0, "bubble neighbour");
    endtask

    task automatic coarse_sweep(input real shift);
        coarse_shift = shift;
        settle(low);
        for (int index = 0; low + index * STEP <= high; index++)
            convert(low + index * STEP, '0, 0, $sformatf("coarse shift %.1f mV", shift * 1e3));
        coarse_shift = 0.0;
    endtask

    initial begin
        string path;

        if (!$value$plusargs("vdd=%f", vdd)) begin
            if (!$value$plusargs("params=%s", path)) begin
                $display("error: neither +vdd nor +params given");
                $finish;
            end
            vdd = file_value(path, "vdd");
        end
        if (vdd <= 0.0) begin
            $display("error: no vdd in the plusargs or the parameter file");
            $finish;
        end

        // reset, then wait for the model's own transfer
        repeat (4) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        while (!dut.ready)
            @(posedge clk);
        for (int k = 1; k < 64; k++)
            transitions[k] = dut.transitions[k];
        low = (dut.under_threshold < transitions[1] ? dut.under_threshold : transitions[1]) - MARGIN;
        high = (dut.over_threshold > transitions[63] ? dut.over_threshold : transitions[63]) + MARGIN;

        // ramp over the supply, code and both range flags
        settle(0.0);
        for (int step = 0; step * STEP <= vdd + NEAR; step++)
            convert(step * STEP, '0, 0, "ramp");

        // each transition from just below and just above
        settle(transitions[1] - EDGE);
        for (int k = 1; k < 64; k++) begin
            convert(transitions[k] - EDGE, '0, 0, "edge");
            convert(transitions[k] + EDGE, '0, 0, "edge");
        end

        // single bubbles and coarse errors, half a step off the ramp's points
        low = $floor(low / STEP) * STEP + STEP / 2;
        for (int comparator = 0; comparator < 8; comparator++)
            bubble_sweep(comparator);
        coarse_sweep(COARSE_ERROR);
        coarse_sweep(-COARSE_ERROR);
        convert(0.0, '0, -1, "flush");

        // coverage
        for (int value = 0; value < 64; value++) begin
            checks++;
            if (!expected_seen[value])
                fail($sformatf("coverage: code %0d never checked exactly", value));
        end
        for (int level = 0; level < 2; level++) begin
            checks += 2;
            if (!under_seen[level])
                fail($sformatf("coverage: under never %0d", level));
            if (!over_seen[level])
                fail($sformatf("coverage: over never %0d", level));
        end

        $display("skipped = %0d", skipped);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
