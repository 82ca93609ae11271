// Fine-coarse encoder
`timescale 1ns / 1ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    output logic [5:0]  dout,
    output logic        under,
    output logic        over
);

    // Unroll the cyclic code into a 32-position ring
    logic [31:0] ring;
    assign ring = {~fine, fine};

    // Remove single bubbles by a three-input majority around the ring
    logic [31:0] clean;
    always_comb begin
        for (int k = 0; k < 32; k++)
            clean[k] = (ring[(k + 31) % 32] & ring[k])
                     | (ring[k] & ring[(k + 1) % 32])
                     | (ring[(k + 31) % 32] & ring[(k + 1) % 32]);
    end

    // Locate the end of the run of ones (the position inside a 32-LSB cycle)
    logic [31:0] edge_hot;
    logic [4:0]  position;
    always_comb begin
        for (int k = 0; k < 32; k++)
            edge_hot[k] = clean[k] & ~clean[(k + 1) % 32];
        position = '0;
        for (int k = 0; k < 32; k++)
            if (edge_hot[k])
                position = position | k[4:0];
    end

    // Count the coarse thermometer
    logic [1:0] region;
    assign region = 2'(coarse[0]) + 2'(coarse[1]) + 2'(coarse[2]);

    // Pick the fold that agrees with the fine half-cycle
    logic signed [3:0] fold;
    always_comb begin
        if (region[0] == position[4])
            fold = 4'(signed'({2'b00, region}));
        else if (position[3] == 1'b0)
            fold = 4'(signed'({2'b00, region})) + 4'sd1;
        else
            fold = 4'(signed'({2'b00, region})) - 4'sd1;
    end

    // Clamp to the span and flag the ends
    logic [5:0] code_next;
    logic       under_next;
    logic       over_next;
    always_comb begin
        under_next = fold < 0;
        over_next  = fold > 3;
        if (under_next)
            code_next = 6'd0;
        else if (over_next)
            code_next = 6'd63;
        else
            code_next = {fold[1:0], position[3:0]};
    end

    // Register the output word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout  <= '0;
            under <= 1'b0;
            over  <= 1'b0;
        end else begin
            dout  <= code_next;
            under <= under_next;
            over  <= over_next;
        end
    end

endmodule
