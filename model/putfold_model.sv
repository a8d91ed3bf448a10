`timescale 1ns / 1ps

module putfold_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  logic [7:0] flip,
    input  real        coarse_shift,
    output logic [7:0] fine,
    output logic [7:1] coarse,
    output logic       under,
    output logic       over,
    output logic [5:0] code
);

    localparam real STEP_NS = 0.25;
    localparam real PI = 3.141592653589793;
    localparam int  STATIC_PARAMS = 53;
    localparam int  DYNAMIC_PARAMS = 6;

    // fitted at the corner by model/fit.py
    real vdd;
    real tap [26];
    real pair_current, pair_offset, pair_scale;
    real coarse_current, coarse_offset, coarse_scale;
    real weight_a [8];
    real weight_b [8];
    real fine_track, fine_clocked, coarse_track, coarse_clocked;
    real pole_vin_hz, pole_preamp_hz, pole_sum_hz, pole_cmp_hz, pole_tia_hz;
    real noise_vrms;

    // the model's own dc transitions, for benches
    real  transitions [1:63];
    real  under_threshold, over_threshold;
    logic ready = 1'b0;

    // parameter file

    int loaded = 0;
    int dynamic = 0;

    function automatic void store(string name, real value);
        int index;
        loaded++;
        if (name.substr(0, 4) == "pole_" || name == "noise_vrms")
            dynamic++;
        if (name.substr(0, 2) == "tap" && name.len() > 3) begin
            index = name.substr(3, name.len() - 1).atoi();
            tap[index] = value;
        end else if (name.substr(0, 6) == "weight_" && name.len() == 9) begin
            index = name.substr(8, 8).atoi();
            if (name[7] == "a") weight_a[index] = value;
            else                weight_b[index] = value;
        end else if (name == "vdd")            vdd = value;
        else if (name == "pair_current")       pair_current = value;
        else if (name == "pair_offset")        pair_offset = value;
        else if (name == "pair_scale")         pair_scale = value;
        else if (name == "coarse_current")     coarse_current = value;
        else if (name == "coarse_offset")      coarse_offset = value;
        else if (name == "coarse_scale")       coarse_scale = value;
        else if (name == "fine_track")         fine_track = value;
        else if (name == "fine_clocked")       fine_clocked = value;
        else if (name == "coarse_track")       coarse_track = value;
        else if (name == "coarse_clocked")     coarse_clocked = value;
        else if (name == "pole_vin_hz")        pole_vin_hz = value;
        else if (name == "pole_preamp_hz")     pole_preamp_hz = value;
        else if (name == "pole_sum_hz")        pole_sum_hz = value;
        else if (name == "pole_cmp_hz")        pole_cmp_hz = value;
        else if (name == "pole_tia_hz")        pole_tia_hz = value;
        else if (name == "noise_vrms")         noise_vrms = value;
        else                                   loaded--;
    endfunction

    task automatic load();
        string path;
        int file, count;
        logic [8*32-1:0] name;
        real value;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "putfold_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "putfold_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2)
                store($sformatf("%0s", name), value);
            else if (count > 0)
                $fatal(1, "putfold_model: unparsed line in %s", path);
        end
        $fclose(file);
        // a file without the poles and the noise gives the dc model
        if (loaded - dynamic != STATIC_PARAMS || !(dynamic == 0 || dynamic == DYNAMIC_PARAMS))
            $fatal(1, "putfold_model: %0d static and %0d dynamic parameters in %s, %0d and 0 or %0d needed",
                   loaded - dynamic, dynamic, path, STATIC_PARAMS, DYNAMIC_PARAMS);
    endtask

    // dc transfer of the blocks

    function automatic real pair(real v, int k);
        return pair_current * $tanh((v - tap[k] - pair_offset) / pair_scale);
    endfunction

    // drawn current of IA less IAN (first = 1) or of IB less IBN (first = 0)
    function automatic real folder(real v, int first);
        real sum = 0.0;
        for (int i = 0; i < 13; i++)
            sum += (i % 2 == 0 ? 1.0 : -1.0) * pair(v, 2 * i + first);
        return sum;
    endfunction

    function automatic real coarse_pair(real v, int k, real shift);
        return coarse_current * $tanh((v - tap[k] - coarse_offset - shift) / coarse_scale);
    endfunction

    // coarse comparator k on preamplifier 5 + 2k; the range pairs each take two preamplifiers
    function automatic real coarse_input(real v, int k, real shift);
        if (k == 0) return -(coarse_pair(v, 4, 0.0) + coarse_pair(v, 5, 0.0));
        if (k == 8) return coarse_pair(v, 21, 0.0) + coarse_pair(v, 22, 0.0);
        return coarse_pair(v, 5 + 2 * k, shift);
    endfunction

    function automatic real fine_input(real a, real b, int j);
        return weight_a[j] * a + weight_b[j] * b;
    endfunction

    // fine comparator j, or coarse-input comparator k as 8 + k (8 under, 16 over)
    function automatic real decision_dc(real v, int which);
        if (which < 8)
            return fine_input(folder(v, 1), folder(v, 0), which) - fine_track - fine_clocked;
        return coarse_input(v, which - 8, 0.0) - coarse_track - coarse_clocked;
    endfunction

    // zero crossing by bisection, between ends of opposite sign
    function automatic real crossing(real low, real high, int which);
        real middle;
        if ((decision_dc(low, which) > 0) == (decision_dc(high, which) > 0))
            $fatal(1, "putfold_model: comparator %0d does not cross between %f and %f V", which, low, high);
        repeat (60) begin
            middle = (low + high) / 2;
            if ((decision_dc(middle, which) > 0) == (decision_dc(low, which) > 0)) low = middle;
            else                                                                  high = middle;
        end
        return (low + high) / 2;
    endfunction

    // transition k is made by fine comparator k mod 8, whose crossings lie a fold apart
    task automatic find_transitions();
        real bottom, lsb, nominal;
        bottom = tap[5];
        lsb = (tap[21] - tap[5]) / 64.0;
        for (int k = 1; k < 64; k++) begin
            nominal = bottom + k * lsb;
            transitions[k] = crossing(nominal - 3 * lsb, nominal + 3 * lsb, k % 8);
        end
        under_threshold = crossing(tap[3], tap[6], 8);
        over_threshold  = crossing(tap[20], tap[23], 16);
    endtask

    // input-referred noise, one gaussian draw a decision, from a seeded xorshift

    longint unsigned state;
    logic noisy = 1'b0;
    real  noise = 0.0;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // chain state: vin node, preamplifier output, summing nodes, comparator input and
    // transimpedance output, each a first-order pole stepped every STEP_NS
    real vin_node, preamp_node;
    real sum_a, sum_b;
    real fine_node [8], fine_out [8];
    real coarse_node [9], coarse_out [9];
    real keep_vin, keep_preamp, keep_sum, keep_cmp, keep_tia;

    function automatic real keep(real hz);
        return dynamic == 0 ? 0.0 : $exp(-2.0 * PI * hz * STEP_NS * 1e-9);
    endfunction

    initial begin
        int seed;
        load();
        find_transitions();
        keep_vin    = keep(pole_vin_hz);
        keep_preamp = keep(pole_preamp_hz);
        keep_sum    = keep(pole_sum_hz);
        keep_cmp    = keep(pole_cmp_hz);
        keep_tia    = keep(pole_tia_hz);
        if ($value$plusargs("noise_seed=%d", seed)) begin
            noisy = 1'b1;
            state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
            repeat (8) void'(uniform());
        end
        vin_node    = vin;
        preamp_node = vin;
        sum_a = folder(vin, 1);
        sum_b = folder(vin, 0);
        for (int j = 0; j < 8; j++) begin
            fine_node[j] = fine_input(sum_a, sum_b, j);
            fine_out[j]  = fine_node[j];
        end
        for (int k = 0; k < 9; k++) begin
            coarse_node[k] = coarse_input(vin, k, coarse_shift);
            coarse_out[k]  = coarse_node[k];
        end
        ready = 1'b1;
    end

    always #(STEP_NS) if (ready) begin
        real v, a, b;
        vin_node    = keep_vin * vin_node + (1.0 - keep_vin) * vin;
        preamp_node = keep_preamp * preamp_node + (1.0 - keep_preamp) * vin_node;
        v = preamp_node + noise;
        a = folder(v, 1);
        b = folder(v, 0);
        sum_a = keep_sum * sum_a + (1.0 - keep_sum) * a;
        sum_b = keep_sum * sum_b + (1.0 - keep_sum) * b;
        for (int j = 0; j < 8; j++) begin
            fine_node[j] = keep_cmp * fine_node[j] + (1.0 - keep_cmp) * fine_input(sum_a, sum_b, j);
            fine_out[j]  = keep_tia * fine_out[j] + (1.0 - keep_tia) * fine_node[j];
        end
        for (int k = 0; k < 9; k++) begin
            coarse_node[k] = keep_cmp * coarse_node[k] + (1.0 - keep_cmp) * coarse_input(v, k, coarse_shift);
            coarse_out[k]  = keep_tia * coarse_out[k] + (1.0 - keep_tia) * coarse_node[k];
        end
    end

    // decisions on the rising edge, held for the cycle as the output latches do
    always @(posedge clk) begin
        for (int j = 0; j < 8; j++)
            fine[j] <= (fine_out[j] > fine_track + fine_clocked) ^ flip[j];
        for (int k = 1; k < 8; k++)
            coarse[k] <= coarse_out[k] > coarse_track + coarse_clocked;
        under <= coarse_out[0] > coarse_track + coarse_clocked;
        over  <= coarse_out[8] > coarse_track + coarse_clocked;
        noise = noisy ? noise_vrms * gaussian() : 0.0;
    end

    encoder logic_encoder (
        .clk    (clk),
        .rst_n  (rst_n),
        .fine   (fine),
        .coarse (coarse),
        .under  (under),
        .over   (over),
        .code   (code)
    );

endmodule
