// Encoder wrapper for ngspice co-simulation
`timescale 1ns / 1ps

// The co-simulation bridge hands over the leftmost bit of a vector first, so both vectors are
// declared ascending and read in the order of the instance line (clk, rst_n, fine, coarse).
module encoder_cosim (
    input  logic [0:20] inputs,
    output logic [0:7]  outputs
);

    logic [15:0] fine;
    logic [2:0]  coarse;
    logic [5:0]  dout;
    logic        under;
    logic        over;

    // Unpack the input vector
    always_comb begin
        for (int k = 0; k < 16; k++)
            fine[k] = inputs[2 + k];
        for (int k = 0; k < 3; k++)
            coarse[k] = inputs[18 + k];
    end

    encoder core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .fine   (fine),
        .coarse (coarse),
        .dout   (dout),
        .under  (under),
        .over   (over)
    );

    // Pack the output vector as dout[0..5], under, over
    always_comb begin
        for (int k = 0; k < 6; k++)
            outputs[k] = dout[k];
        outputs[6] = under;
        outputs[7] = over;
    end

endmodule
