// Single-ended flash of eight latched comparators with their thresholds in operation.
`timescale 1ns / 1ps

module flash (
    input  logic       strobe,
    input  real        in,       // V
    output logic [7:0] bits      // bit k set above threshold k, held until the next strobe
);

    real threshold [8];          // V, set by the bench

    initial begin
        bits = '0;
        for (int k = 0; k < 8; k++) threshold[k] = 0.425 + 0.05 * k;
    end

    always @(posedge strobe)
        for (int k = 0; k < 8; k++) bits[k] <= in > threshold[k];

endmodule
