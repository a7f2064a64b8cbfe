// Delaying switched-capacitor integrator, as the charge of each DAC unit into its feedback capacitor.
`timescale 1ns / 1ps

module integrator (
    input  logic       clk,
    input  logic       rst_n,
    input  real        in,      // differential, V
    input  logic [7:0] therm,   // DAC code of the phase 2 that ends at the rising edge
    output real        out      // differential, V
);

    // PARAMETERS
    // Set by the bench from the characterisation before reset is released.
    real unit_gain [8];         // C_k / Cf, each side's ratio averaged
    real full_scale = 0.4;      // VREFP - VREFN at the pins, V
    real dc_gain = 1.0e9;       // OTA differential gain
    real tau = 0.0;             // closed-loop time constant in phase 2, ns
    real slew = 1.0e9;          // V/ns
    real swing = 1.0e9;         // largest |out|, V
    real window = 38.0;         // phase 2, ns
    real sample_delay = 0.5;    // falling CLK edge to P1A, which ends the sample, ns
    real start = 0.0;           // output while reset is held, V

    real sampled;
    real a, ideal, step, error, slewing;

    initial for (int k = 0; k < 8; k++) unit_gain[k] = 1.0 / 16;

    // PHASE 1
    // The input is held on the units when P1A opens, just after the falling edge.
    always @(negedge clk) begin
        #(sample_delay);
        sampled = in;
    end

    // PHASE 2
    // Finite gain leaks the held charge and takes a share of the new one:
    // x[n+1] = (1 + 1/A) x[n] / (1 + (1 + a)/A) + sum_k g_k (u - (2 T_k - 1) FS) / (1 + (1 + a)/A)
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out = start;
        end else begin
            a = 0.0;
            ideal = 0.0;
            for (int k = 0; k < 8; k++) begin
                a += unit_gain[k];
                ideal += unit_gain[k] * (sampled - (therm[k] ? full_scale : -full_scale));
            end
            ideal = ((1.0 + 1.0 / dc_gain) * out + ideal) / (1.0 + (1.0 + a) / dc_gain);

            // SETTLING
            // One pole after a slewing start: the output moves at the slew rate until
            // the remaining step is slew x tau, then exponentially.
            step = ideal - out;
            if (tau <= 0.0) error = 0.0;
            else if (step * step <= (slew * tau) ** 2) error = step * $exp(-window / tau);
            else begin
                slewing = (step > 0.0 ? step : -step) / slew - tau;
                if (slewing >= window) error = step - (step > 0.0 ? slew * window : -slew * window);
                else error = (step > 0.0 ? slew * tau : -slew * tau) * $exp(-(window - slewing) / tau);
            end
            out = ideal - error;

            // SWING
            if (out > swing) out = swing;
            if (out < -swing) out = -swing;
        end
    end

endmodule
