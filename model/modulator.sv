// Real-number loop of the modulator around the logic of rtl/dcmr.sv.
`timescale 1ns / 1ps

module modulator (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,      // differential input, V
    input  real        vcm,      // common mode of the flash inputs, V
    output logic [3:0] dout
);

    real strobe_delay = 1.5;     // CLK rise to STB, ns
    real x1, x2, x2p, x2n;
    logic strobe = 1'b0;
    logic [7:0] flash_p, flash_n, therm, dac;

    // DAC CODE
    // A bench can drive the DAC with another run's codes for some cycles, so that the
    // integrators are compared on the same charges whatever the flashes decide.
    logic forced = 1'b0;
    logic [7:0] forced_therm = '0;

    assign dac = forced ? forced_therm : therm;

    // LOOP FILTER
    integrator int1 (.clk, .rst_n, .in(vin), .therm(dac), .out(x1));
    integrator int2 (.clk, .rst_n, .in(x1), .therm(dac), .out(x2));

    // QUANTIZER
    // STB is P1, so the flashes decide on x2 as the phase 2 before left it.
    always @(clk) strobe <= #(strobe_delay) clk;
    assign x2p = vcm + x2 / 2.0;
    assign x2n = vcm - x2 / 2.0;
    flash high (.strobe, .in(x2p), .bits(flash_p));
    flash low (.strobe, .in(x2n), .bits(flash_n));

    // LOGIC
    dcmr logic_core (.clk, .rst_n, .flash_p, .flash_n, .dac_therm(therm), .dout);

endmodule
