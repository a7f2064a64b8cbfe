// Reset test of rtl/dcmr.sv from unknown inputs, counting output bits left unknown.
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 81.38;     // wide mode, ns
    localparam real ASSERT_AT = 50.0;   // ns, inputs unknown until then
    localparam int RESET_CYCLES = 3;
    localparam int CYCLES = 64;

    logic clk = 1'bx, rst_n = 1'bx;
    logic [7:0] flash_p = 'x, flash_n = 'x;
    logic [7:0] dac_therm;
    logic [3:0] dout;
    logic [11:0] unknown = '0;          // {dout, dac_therm} bits seen x or z once reset was asserted
    bit watching = 1'b0;
    int seed = 11;

    dcmr dut (.clk, .rst_n, .flash_p, .flash_n, .dac_therm, .dout);

    function automatic logic [11:0] unknown_bits(logic [11:0] bits);
        for (int k = 0; k < 12; k++) unknown_bits[k] = $isunknown(bits[k]);
    endfunction

    task automatic look();
        if (watching) unknown |= unknown_bits({dout, dac_therm});
    endtask

    // STIMULUS
    // One cycle from a falling edge. The flashes take random bytes, bubbles and odd differences
    // among them, 1.5 ns after the rising edge as the strobe gives them, and a release falls
    // early in phase 1.
    task automatic run_cycle(bit ends_reset = 1'b0);
        #(PERIOD / 2) clk = 1'b1;
        #1.5;
        flash_p = 8'($random(seed));
        flash_n = 8'($random(seed));
        if (ends_reset) begin
            #(0.3 * PERIOD - 1.5) rst_n = 1'b1;
            #(0.2 * PERIOD) clk = 1'b0;
        end
        else #(PERIOD / 2 - 1.5) clk = 1'b0;
    endtask

    // Reset is asserted with the clock and both flashes unknown, and the flashes stay unknown
    // until the clock's first rising edge under reset.
    initial begin
        #(ASSERT_AT) rst_n = 1'b0;
        watching = 1'b1;
        #(PERIOD / 4) clk = 1'b0;
        repeat (RESET_CYCLES) run_cycle();
        run_cycle(.ends_reset(1'b1));
        repeat (CYCLES) run_cycle();
        #(PERIOD / 2);
        look();
        for (int k = 0; k < 12; k++)
            if (unknown[k]) $display("unknown after reset: %0s[%0d]", k < 8 ? "dac_therm" : "dout", k < 8 ? k : k - 8);
        $display("reset_unknown = %0d", $countones(unknown));
        $finish;
    end

    // WATCH
    // Every change of an output, and each edge of the clock and reset half a nanosecond later,
    // so that an output that never moves from x is seen too.
    always @(dac_therm or dout) look();

    always @(clk or rst_n) #0.5 look();

endmodule
