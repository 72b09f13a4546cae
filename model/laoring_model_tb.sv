// Laoring loop model harness

module laoring_model_tb;

    localparam int COUNT = 52;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic ring = 1'b0;
    logic kick = 1'b0;
    real x = 0.0;
    int y;
    real j, i1;

    laoring_model dut (
        .clk(clk), .reset(reset), .ring(ring), .kick(kick),
        .x(x), .y(y), .j(j), .i1(i1)
    );

    string first [23] = '{"mode", "clocks", "fs_hz", "amplitude_v", "tone_hz",
        "phase_deg", "seed", "noise", "kick_lsb", "a_in", "c_t", "b_2", "gain1", "gain2", "beta1",
        "beta2", "tau1_ns", "tau2_ns", "slew1_v_per_ns", "slew2_v_per_ns", "t1_ns", "t2_ns", "h3"};
    string banks [3] = '{"dac_p", "dac_n", "thr"};
    string noise_names [5] = '{"noise_in_v", "noise_c2_v", "noise_t_v", "noise_ota1_v",
        "noise_ota2_v"};

    string names [COUNT];
    real values [COUNT];
    bit given [COUNT];

    // Find a parameter by name
    function automatic int find(input string name);
        for (int k = 0; k < COUNT; k++)
            if (names[k] == name)
                return k;
        return -1;
    endfunction

    function automatic real get(input string name);
        return values[find(name)];
    endfunction

    // Check a whole number within limits
    function automatic int whole(input string name, input int low, input int high);
        real value;
        value = get(name);
        if (value != $rtoi(value) || value < low || value > high)
            $fatal(1, "model: %s = %g is not a whole number from %0d to %0d", name, value, low, high);
        return $rtoi(value);
    endfunction

    // Check a positive number
    function automatic real positive(input string name);
        if (!(get(name) > 0.0))
            $fatal(1, "model: %s = %g is not positive", name, get(name));
        return get(name);
    endfunction

    string params_path, out_path, line, name, extra;
    int file, out, fields, index, mode, clocks;
    real value, fs_hz, amplitude_v, tone_hz, phase_deg;

    initial begin
        // List the parameters
        index = 0;
        foreach (first[k])
            names[index++] = first[k];
        foreach (banks[b])
            for (int k = 1; k <= 8; k++)
                names[index++] = $sformatf("%s%0d", banks[b], k);
        foreach (noise_names[k])
            names[index++] = noise_names[k];

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model: no +params=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model: no +out=FILE");

        // Read the parameter file
        file = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "model: cannot read %s", params_path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "model: %s has an unparsed line: %s", params_path, line);
            index = find(name);
            if (index < 0)
                $fatal(1, "model: %s names an unknown parameter %s", params_path, name);
            if (given[index])
                $fatal(1, "model: %s gives %s twice", params_path, name);
            values[index] = value;
            given[index] = 1'b1;
        end
        $fclose(file);
        for (int k = 0; k < COUNT; k++)
            if (!given[k])
                $fatal(1, "model: %s is missing %s", params_path, names[k]);

        // Check and apply the parameters
        mode = whole("mode", 0, 1);
        clocks = whole("clocks", 1, 1 << 24);
        fs_hz = positive("fs_hz");
        amplitude_v = get("amplitude_v");
        tone_hz = get("tone_hz");
        phase_deg = get("phase_deg");
        dut.seed = whole("seed", 0, 2147483647);
        dut.noise = whole("noise", 0, 1);
        dut.kick_lsb = whole("kick_lsb", -4, 4);
        dut.a_in = get("a_in");
        dut.c_t = get("c_t");
        dut.b_2 = get("b_2");
        dut.gain1 = positive("gain1");
        dut.gain2 = positive("gain2");
        dut.beta1 = positive("beta1");
        dut.beta2 = positive("beta2");
        dut.tau1_ns = get("tau1_ns");
        dut.tau2_ns = get("tau2_ns");
        dut.slew1_v_per_ns = positive("slew1_v_per_ns");
        dut.slew2_v_per_ns = positive("slew2_v_per_ns");
        dut.t1_ns = positive("t1_ns");
        dut.t2_ns = positive("t2_ns");
        dut.h3 = get("h3");
        for (int k = 1; k <= 8; k++) begin
            dut.dac_p[k] = get($sformatf("dac_p%0d", k));
            dut.dac_n[k] = get($sformatf("dac_n%0d", k));
            dut.thr[k] = get($sformatf("thr%0d", k));
        end
        dut.noise_in_v = get("noise_in_v");
        dut.noise_c2_v = get("noise_c2_v");
        dut.noise_t_v = get("noise_t_v");
        dut.noise_ota1_v = get("noise_ota1_v");
        dut.noise_ota2_v = get("noise_ota2_v");
        if (dut.tau1_ns < 0.0 || dut.tau2_ns < 0.0)
            $fatal(1, "model: a time constant is negative");

        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model: cannot write %s", out_path);

        // Reset the states
        ring = (mode == 1);
        #5 clk = 1'b1;
        #5 clk = 1'b0;
        reset = 1'b0;

        // Run the clocks
        for (int n = 0; n < clocks; n++) begin
            if (mode == 0)
                x = amplitude_v * $sin(6.283185307179586 * (tone_hz * n / fs_hz + phase_deg / 360.0));
            kick = (mode == 1 && n == 0);
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            $fdisplay(out, "%0d %0d %.9e %.9e", n, y, j, i1);
        end
        $fclose(out);
        $finish;
    end

endmodule
