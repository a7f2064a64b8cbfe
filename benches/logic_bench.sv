// Self-checking bench of rtl/dcmr.sv in the ideal real-number loop of the model.
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 81.38;     // wide mode, ns
    localparam real FULL_SCALE = 0.4;
    localparam real VCM = 0.6;
    localparam real PI = 3.14159265358979;

    // STIMULUS
    // Cycles from the first reset release: DC levels, a -1 dBFS sine, then a -3 dBFS sine
    // with a 100 mV common mode. On taps symmetric about VCM the two counts add to eight, so
    // the loop gives odd differences only under a common mode (or a bubble). The second
    // reset lands in phase 2 of the -1 dBFS sine.
    localparam int DC_LEVELS = 13;
    localparam int DC_CYCLES = 128;
    localparam int SINE_START = DC_LEVELS * DC_CYCLES;
    localparam int SINE_CYCLES = 1024;
    localparam int CM_START = SINE_START + SINE_CYCLES;
    localparam int CM_CYCLES = 4096;
    localparam int CYCLES = CM_START + CM_CYCLES;
    localparam int SECOND_RESET = SINE_START + 600;
    localparam int RESET_CYCLES = 2;
    localparam int DITHER_WINDOW = 16;  // cycles after release within which the dither bit must toggle
    localparam int REPORTED = 5;        // messages a check; further failures are only counted

    logic clk = 1'b0, rst_n = 1'b1;
    real vin = 0.0, vcm = VCM;
    logic [3:0] dout;
    int cycle = -1;                     // rising edges since the first release

    modulator dut (.clk, .rst_n, .vin, .vcm, .dout);

    function automatic real input_at(int n);
        if (n < SINE_START) return -0.9 + 1.8 * (n / DC_CYCLES) / (DC_LEVELS - 1);
        if (n < CM_START) return 0.891 * $sin(2.0 * PI * n / 97.0);
        return 0.708 * $sin(2.0 * PI * n / 61.0);
    endfunction

    function automatic real common_mode_at(int n);
        if (n < CM_START) return 0.0;
        return 0.1 * $sin(2.0 * PI * (n - CM_START) / 1024.0);
    endfunction

    // CHECKS
    typedef enum int {
        ONES, DIFFERENCE, REQUANTIZER, ACC, SHAPING, LFSR, DITHER, THERMOMETER, DAC_EDGE, DOUT, RESET, COVERAGE, CHECKS
    } check_t;

    int failed [CHECKS];
    int failures = 0;

    function automatic string check_name(check_t check);
        case (check)
            ONES: return "ones";
            DIFFERENCE: return "difference";
            REQUANTIZER: return "requantizer";
            ACC: return "acc";
            SHAPING: return "shaping";
            LFSR: return "lfsr";
            DITHER: return "dither";
            THERMOMETER: return "thermometer";
            DAC_EDGE: return "dac_edge";
            DOUT: return "dout";
            RESET: return "reset";
            default: return "coverage";
        endcase
    endfunction

    task automatic fail(check_t check, string detail);
        failed[check]++;
        failures++;
        if (failed[check] <= REPORTED) $display("FAIL %0s at %t: %0s", check_name(check), $realtime, detail);
    endtask

    function automatic bit is_thermometer(logic [7:0] bits);
        return !$isunknown(bits) && bits == (8'hFF >> (8 - $countones(bits)));
    endfunction

    function automatic int acc_of(logic pos, logic neg);
        return pos ? 1 : neg ? -1 : 0;
    endfunction

    // BUBBLES
    // A zero inside the ones or a one above the gap, written into a flash's latches after the
    // strobe and held until the next, as a comparator that decided wrongly.
    int bubble_seed = 7;

    function automatic logic [7:0] with_bubble(logic [7:0] bits, int pick);
        int n = $countones(bits);
        if (n > 6 || (n >= 2 && pick[0])) bits[pick % (n - 1)] = 1'b0;
        else bits[n + 1 + pick % (7 - n)] = 1'b1;
        return bits;
    endfunction

    always @(posedge clk) begin
        int pick, side;
        pick = $random(bubble_seed) & 32'h7FFF_FFFF;
        side = (pick >> 4) % 3;
        if (rst_n && cycle >= 8 && pick % 8 == 0) begin
            #3;
            if (side != 1) dut.high.bits = with_bubble(dut.high.bits, pick >> 8);
            if (side != 0) dut.low.bits = with_bubble(dut.low.bits, pick >> 16);
        end
    end

    // CLOCK, RESET AND INPUT
    // As the model bench: first rising edge at T/4, each release early in phase 1.
    initial begin
        $timeformat(-9, 2, " ns", 0);
        for (int k = 0; k < 8; k++) dut.int2.unit_gain[k] = 1.0 / 4;

        // Reset falls at 1 ns rather than at time zero, so that the design's asynchronous
        // reset sees the edge.
        #1 rst_n = 1'b0;
        #(PERIOD / 4 - 1);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #(PERIOD / 4 + 1.3 * PERIOD) rst_n = 1'b1;
        wait (cycle == SECOND_RESET);
        @(negedge clk) #20 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        #(0.3 * PERIOD) rst_n = 1'b1;
    end

    always @(posedge clk) begin
        if (rst_n || cycle >= 0) cycle++;
        vin = FULL_SCALE * input_at(cycle);
        vcm = VCM + common_mode_at(cycle);
    end

    // REFERENCE AT THE FALLING EDGE
    // The flash codes have held since the strobe, and acc and the LFSR since the rising edge.
    // s is taken from the design's own acc, whose match with the running sum of the steps
    // taken is checked at the rising edge.
    int y, s, expected, taken, running_sum = 0;
    int seen_difference [17];           // cycles without a bubble
    int odd_with_acc [3];               // acc -1, 0, +1
    int odd_with_dither [2];            // acc 0
    int bubbles_p = 0, bubbles_n = 0;

    always @(negedge clk) begin
        logic [7:0] p, n;
        int acc;
        if (rst_n) begin
            p = dut.flash_p;
            n = dut.flash_n;
            acc = acc_of(dut.logic_core.acc_pos, dut.logic_core.acc_neg);
            y = $countones(p) - $countones(n);
            if (!is_thermometer(p)) bubbles_p++;
            if (!is_thermometer(n)) bubbles_n++;
            if (is_thermometer(p) && is_thermometer(n)) seen_difference[y + 8]++;

            if (dut.logic_core.ones(p) !== $countones(p))
                fail(ONES, $sformatf("flash_p %b counted %0d", p, dut.logic_core.ones(p)));
            if (dut.logic_core.ones(n) !== $countones(n))
                fail(ONES, $sformatf("flash_n %b counted %0d", n, dut.logic_core.ones(n)));
            if (dut.logic_core.difference !== 5'(y))
                fail(DIFFERENCE, $sformatf("%b - %b gave %0d, not %0d", p, n, $signed(dut.logic_core.difference), y));

            if (y % 2 == 0) s = 0;
            else begin
                odd_with_acc[acc + 1]++;
                if (acc == 0) odd_with_dither[dut.logic_core.dither]++;
                if (acc != 0) s = -acc;
                else s = dut.logic_core.dither ? 1 : -1;
            end
            expected = (y + s) / 2 + 4;

            #1;
            if (!is_thermometer(dut.therm))
                fail(THERMOMETER, $sformatf("DAC thermometer %b", dut.therm));
            else begin
                if ($countones(dut.therm) != expected)
                    fail(REQUANTIZER, $sformatf("y_d %0d, acc %0d, dither %b: code %0d, not %0d",
                                                y, acc, dut.logic_core.dither, $countones(dut.therm), expected));

                // FIRST-ORDER SHAPING
                // The rounding step taken is 2 v - y_d. Its running sum must stay in {-1, 0, 1}, so
                // the error is the first difference of a bounded sequence and its sum over any
                // window is at most 2 in size.
                taken = 2 * ($countones(dut.therm) - 4) - y;
                running_sum += taken;
                if (running_sum < -1 || running_sum > 1)
                    fail(SHAPING, $sformatf("running sum of the rounding steps %0d after a step of %0d", running_sum, taken));
            end
        end
    end

    // DAC TIMING
    // The thermometer may move only at a falling edge or under reset, never while phase 2
    // closes at the rising edge, when acc and the LFSR move.
    realtime last_fall = -1.0;
    int code_moves_at_rise = 0;

    always @(negedge clk) last_fall = $realtime;

    always @(dut.therm) begin
        if (rst_n && $realtime != last_fall)
            fail(DAC_EDGE, $sformatf("DAC thermometer moved to %b, clk %b", dut.therm, clk));
    end

    // REGISTERS AT THE RISING EDGE
    logic [7:0] therm_before;
    logic [3:0] code_before;
    logic dither_before;
    int released_at = 0, dither_toggles = 0;
    bit dither_checked = 1'b1;

    always @(posedge rst_n) begin
        running_sum = 0;
        released_at = cycle + 1;
        dither_toggles = 0;
        dither_checked = 1'b0;
    end

    always @(posedge clk) begin
        int acc;
        therm_before = dut.therm;
        code_before = dut.logic_core.code;
        dither_before = dut.logic_core.dither;
        #0.5;
        if (rst_n) begin
            if (dout !== 4'($countones(therm_before)))
                fail(DOUT, $sformatf("dout %0d after a held code of %0d", dout, $countones(therm_before)));
            if (dut.logic_core.code !== code_before) code_moves_at_rise++;

            acc = acc_of(dut.logic_core.acc_pos, dut.logic_core.acc_neg);
            if (dut.logic_core.acc_pos && dut.logic_core.acc_neg) fail(ACC, "acc_pos and acc_neg both set");
            else if (acc != running_sum) fail(ACC, $sformatf("acc %0d against a running sum of %0d", acc, running_sum));

            // LFSR AND DITHER
            if (dut.logic_core.lfsr === 16'd0) fail(LFSR, "LFSR holds zero");
            if (dut.logic_core.dither !== dither_before) dither_toggles++;
            if (!dither_checked && cycle >= released_at + DITHER_WINDOW) begin
                if (dither_toggles == 0) fail(DITHER, $sformatf("no toggle in %0d cycles after release", DITHER_WINDOW));
                dither_checked = 1'b1;
            end
        end
    end

    // RESET VALUES
    task automatic check_reset();
        if (dut.therm !== 8'h0F || dout !== 4'd4 || dut.logic_core.acc_pos !== 1'b0 || dut.logic_core.acc_neg !== 1'b0
            || dut.logic_core.lfsr === 16'd0 || $isunknown(dut.logic_core.lfsr))
            fail(RESET, $sformatf("DAC %b, dout %0d, acc_pos %b, acc_neg %b, LFSR %h", dut.therm, dout,
                                  dut.logic_core.acc_pos, dut.logic_core.acc_neg, dut.logic_core.lfsr));
    endtask

    always @(negedge rst_n) #0.5 check_reset();

    always @(clk) if (!rst_n && $realtime > 1.0) #0.5 check_reset();

    // END
    task automatic require(bit met, string what);
        if (!met) fail(COVERAGE, what);
    endtask

    // After the last falling edge's checks.
    always @(negedge clk) begin
        if (cycle == CYCLES) begin
            #2;
            for (int k = -8; k <= 8; k++)
                require(seen_difference[k + 8] > 0, $sformatf("difference %0d never reached without a bubble", k));
            require(bubbles_p > 0 && bubbles_n > 0, "a flash never held a bubble");
            require(odd_with_acc[0] > 0, "no odd difference with acc -1");
            require(odd_with_acc[2] > 0, "no odd difference with acc +1");
            require(odd_with_dither[0] > 0 && odd_with_dither[1] > 0, "an odd difference with acc 0 never met both dither values");
            require(code_moves_at_rise > 0, "the requantizer's code never moved at a rising edge");
            require(dither_checked, "no dither check after the last release");

            $display("cycles = %0d", cycle);
            for (int k = -8; k <= 8; k++) $display("difference %0d: %0d cycles without a bubble", k, seen_difference[k + 8]);
            $display("odd differences with acc -1, 0, +1: %0d, %0d, %0d", odd_with_acc[0], odd_with_acc[1], odd_with_acc[2]);
            $display("bubbles in flash_p, flash_n: %0d, %0d cycles", bubbles_p, bubbles_n);
            $display("code moved at a rising edge: %0d cycles", code_moves_at_rise);
            for (int k = 0; k < CHECKS; k++) $display("check %0s: %0d failures", check_name(check_t'(k)), failed[k]);
            $display("failures = %0d", failures);
            $finish;
        end
    end

endmodule
