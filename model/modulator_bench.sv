// Bench of the real-number modulator: the transistor benches' clock and reset, a DC or sine input, common mode and input noise.
`timescale 1ns / 1ps

module modulator_bench;

    // STIMULUS
    // Plusargs: +params=FILE +out=FILE +cycles=N, and optionally +dc=FS, +amplitude=FS with
    // +frequency=HZ, +cm=V with +cm_frequency=HZ, +noise=V (rms a sample), +seed=N,
    // +x1_start=V and +x2_start=V, the integrator outputs that reset leaves, +codes=FILE,
    // DAC codes (0 to 8, one a line) that replace the loop's own from the first falling
    // edge after reset release on, and
    // +table, which writes the clock, reset, code and both integrator outputs twice a cycle
    // in the transistor benches' columns instead of the code and x2 once a cycle.
    real period = 81.38, dc = 0.0, amplitude = 0.0, frequency = 0.0;
    real cm_amplitude = 0.0, cm_frequency = 1.0e3, noise = 0.0;
    integer cycles = 0, seed = 1;
    bit tabulate = 1'b0;
    reg [8*256-1:0] params_file, out_file, codes_file;
    integer forced_codes [64];
    integer forced_count = 0;

    localparam real FULL_SCALE = 0.4;
    localparam real VCM = 0.6;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0, rst_n = 1'b0;
    real vin = 0.0, vcm = VCM, first_edge, release_at = 1.0e30, draw = 0.0, now_input;
    logic [3:0] dout;

    modulator dut (.clk, .rst_n, .vin, .vcm, .dout);

    // PARAMETERS
    // One "name index value" a line, from the characterisation at the run's corner:
    // period, phase 2, strobe delay, reference, 8 unit gains and 4 OTA figures an integrator,
    // 16 thresholds.
    localparam int PARAMETERS = 4 + 2 * (8 + 4) + 16;
    task automatic load(input reg [8*256-1:0] path);
        reg [8*24-1:0] name;
        integer handle, index, found, loaded = 0;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: cannot open %0s", path);
        while (!$feof(handle)) begin
            found = $fscanf(handle, "%s %d %f\n", name, index, value);
            if (found != 3) $fatal(1, "model: unreadable line in %0s", path);
            if (index < 0 || index > 7) $fatal(1, "model: index %0d of %0s", index, name);
            if (name == "period_ns") period = value;
            else if (name == "phase2_ns") begin
                dut.int1.window = value;
                dut.int2.window = value;
            end
            else if (name == "strobe_ns") dut.strobe_delay = value;
            else if (name == "reference_v") begin
                dut.int1.full_scale = value;
                dut.int2.full_scale = value;
            end
            else if (name == "int1_gain") dut.int1.unit_gain[index] = value;
            else if (name == "int2_gain") dut.int2.unit_gain[index] = value;
            else if (name == "int1_dc_gain") dut.int1.dc_gain = value;
            else if (name == "int2_dc_gain") dut.int2.dc_gain = value;
            else if (name == "int1_tau_ns") dut.int1.tau = value;
            else if (name == "int2_tau_ns") dut.int2.tau = value;
            else if (name == "int1_slew_v_ns") dut.int1.slew = value;
            else if (name == "int2_slew_v_ns") dut.int2.slew = value;
            else if (name == "int1_swing_v") dut.int1.swing = value;
            else if (name == "int2_swing_v") dut.int2.swing = value;
            else if (name == "threshold_p") dut.high.threshold[index] = value;
            else if (name == "threshold_n") dut.low.threshold[index] = value;
            else $fatal(1, "model: unknown parameter %0s", name);
            loaded++;
        end
        $fclose(handle);
        if (loaded != PARAMETERS) $fatal(1, "model: %0d parameter lines in %0s, not %0d", loaded, path, PARAMETERS);
    endtask

    task automatic read_codes(input reg [8*256-1:0] path);
        integer handle, code;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: cannot open %0s", path);
        while (!$feof(handle)) begin
            if ($fscanf(handle, "%d\n", code) != 1 || code < 0 || code > 8 || forced_count >= 64)
                $fatal(1, "model: unreadable code or more than 64 in %0s", path);
            forced_codes[forced_count] = code;
            forced_count++;
        end
        $fclose(handle);
    endtask

    // FORCED DAC CODES
    // Set just after each falling edge, when the logic registers its own code for phase 2.
    integer forced_index = 0;

    always @(negedge clk) begin
        if (rst_n && forced_index < forced_count) begin
            #0.1;
            for (int k = 0; k < 8; k++) dut.forced_therm[k] = forced_codes[forced_index] > k;
            dut.forced = 1'b1;
            forced_index++;
        end else if (rst_n) begin
            #0.1;
            dut.forced = 1'b0;
        end
    end

    // CLOCK AND RESET
    // As benches/harness.spice: first rising edge at T/4, reset released 1.3 cycles later,
    // early in phase 1, and the tone starts there.
    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model: no +params");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "model: no +out");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "model: no +cycles");
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("cm=%f", cm_amplitude));
        void'($value$plusargs("cm_frequency=%f", cm_frequency));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("x1_start=%f", dut.int1.start));
        void'($value$plusargs("x2_start=%f", dut.int2.start));
        tabulate = $test$plusargs("table") != 0;
        load(params_file);
        if ($value$plusargs("codes=%s", codes_file)) read_codes(codes_file);

        first_edge = period / 4;
        release_at = first_edge + 1.3 * period;
        #(first_edge);
        forever begin
            clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #(period / 2);
        end
    end

    initial #(period / 4 + 1.3 * period) rst_n = 1'b1;

    // INPUT
    // A new noise draw after every sampling edge, held until the next one.
    function automatic real signal_at(real at);
        signal_at = FULL_SCALE * dc + draw;
        if (at >= release_at && frequency > 0.0)
            signal_at += FULL_SCALE * amplitude * $sin(2.0 * PI * frequency * (at - release_at) * 1.0e-9);
    endfunction

    always @(posedge clk) draw = noise * $dist_normal(seed, 0, 1000000) / 1.0e6;

    always @(clk or rst_n or draw) begin
        now_input = $realtime;
        vin = signal_at(now_input);
        vcm = VCM + cm_amplitude * $sin(2.0 * PI * cm_frequency * now_input * 1.0e-9);
    end

    // OUTPUT
    integer handle, written = 0;
    real now;

    initial begin
        #1;
        handle = $fopen(out_file, "w");
        if (handle == 0) $fatal(1, "model: cannot write %0s", out_file);
        if (tabulate) $fwrite(handle, "time clk rst_n code vin x1 x2\n");
        else $fwrite(handle, "code x2\n");
    end

    // The table has a row a quarter cycle after each edge, so every edge lies midway between
    // rows, and one at reset release, so that the release is read before the falling edge.
    always @(posedge rst_n) begin
        if (tabulate) begin
            now = $realtime;
            $fwrite(handle, "%.6e %.3f %.3f %.3f %.9e %.9e %.9e\n", now * 1.0e-9, clk ? 1.2 : 0.0, 1.2,
                    1.0 * dout, signal_at(now), dut.x1, dut.x2);
        end
    end

    always @(clk) begin
        if (tabulate) begin
            #(period / 4);
            now = $realtime;
            $fwrite(handle, "%.6e %.3f %.3f %.3f %.9e %.9e %.9e\n", now * 1.0e-9, clk ? 1.2 : 0.0,
                    rst_n ? 1.2 : 0.0, 1.0 * dout, signal_at(now), dut.x1, dut.x2);
        end
    end

    always @(negedge clk) begin
        if (rst_n) begin
            if (!tabulate) $fwrite(handle, "%0d %.6e\n", dout, dut.x2);
            written++;
            if (written >= cycles) begin
                $fclose(handle);
                $finish;
            end
        end
    end

endmodule
