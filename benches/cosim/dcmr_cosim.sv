// dcmr behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module dcmr_cosim (
    input  logic [17:0] pins_in,   // {flash_n, flash_p, rst_n, clk}
    output logic [11:0] pins_out   // {dout, dac_therm}
);

    dcmr core (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .flash_p  (pins_in[9:2]),
        .flash_n  (pins_in[17:10]),
        .dac_therm(pins_out[7:0]),
        .dout     (pins_out[11:8])
    );

endmodule
