// Flash difference, dithered first-order requantizer and DAC thermometer code.
`timescale 1ns / 1ps

module dcmr (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] flash_p,    // x2p flash, bit k set above tap k
    input  logic [7:0] flash_n,    // x2n flash
    output logic [7:0] dac_therm,  // held from the falling edge through phase 2
    output logic [3:0] dout        // 0 to 8, v = (dout - 4) / 4 FS
);

    localparam logic [15:0] LFSR_SEED = 16'hACE1;

    // ONES COUNT
    // A plain count is bubble tolerant, since a stray bit moves it by one at most.
    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int k = 0; k < 8; k++) count += {3'b000, bits[k]};
        return count;
    endfunction

    logic signed [4:0] difference;
    assign difference = $signed({1'b0, ones(flash_p)}) - $signed({1'b0, ones(flash_n)});

    // REQUANTIZER
    // acc is the running sum of the rounding steps and stays in {-1, 0, 1}.
    logic acc_pos, acc_neg;
    logic [15:0] lfsr;
    logic dither;
    logic signed [1:0] step;
    logic signed [4:0] rounded;
    logic [3:0] code;
    logic odd;

    assign dither = lfsr[15];
    assign odd = difference[0];

    always_comb begin
        if (!odd) step = 2'sd0;
        else if (acc_pos) step = -2'sd1;
        else if (acc_neg) step = 2'sd1;
        else step = dither ? 2'sd1 : -2'sd1;
    end

    assign rounded = difference + 5'(step);
    assign code = 4'(rounded >>> 1) + 4'd4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_pos <= 1'b0;
            acc_neg <= 1'b0;
            lfsr <= LFSR_SEED;
        end else begin
            acc_pos <= step == 2'sd0 ? acc_pos : !acc_pos && !acc_neg && step == 2'sd1;
            acc_neg <= step == 2'sd0 ? acc_neg : !acc_pos && !acc_neg && step == -2'sd1;
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        end
    end

    // DAC CODE
    // Held from the falling edge, so the rising edge that moves acc cannot
    // change the DAC code while phase 2 is still closing.
    logic [3:0] held_code;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_code <= 4'd4;
            for (int k = 0; k < 8; k++) dac_therm[k] <= k < 4;
        end else begin
            held_code <= code;
            for (int k = 0; k < 8; k++) dac_therm[k] <= code > 4'(k);
        end
    end

    // OUTPUT REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout <= 4'd4;
        else dout <= held_code;
    end

endmodule
