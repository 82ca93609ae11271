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

    // Find the run ends that have four zeros after them
    logic [31:0] tailed;
    always_comb begin
        for (int k = 0; k < 32; k++)
            tailed[k] = clean[k] & ~clean[(k + 1) % 32] & ~clean[(k + 2) % 32] & ~clean[(k + 3) % 32]
                      & ~clean[(k + 4) % 32];
    end

    // Keep an end only if no other such end lies 5 to 12 positions before it
    // A double or triple bubble leaves a second end up to 12 positions after the true one, its own or
    // that of the short run it mirrors into the other half of the ring, so looking back round the ring
    // keeps one end for up to three wrong comparators. Where every end has another behind it, the
    // look back stops at position 0 and so keeps the lowest.
    logic [31:0] leading;
    logic [31:0] lowest;
    always_comb begin
        for (int k = 0; k < 32; k++) begin
            logic round;
            logic below;
            round = 1'b0;
            below = 1'b0;
            for (int steps = 5; steps <= 12; steps++) begin
                round = round | tailed[(k + 32 - steps) % 32];
                if (k >= steps)
                    below = below | tailed[k - steps];
            end
            leading[k] = tailed[k] & ~round;
            lowest[k]  = tailed[k] & ~below;
        end
    end

    // Encode the leading end, or else the lowest
    logic [4:0] leading_position;
    logic [4:0] lowest_position;
    logic [4:0] position;
    always_comb begin
        leading_position = '0;
        lowest_position = '0;
        for (int k = 0; k < 32; k++) begin
            if (leading[k])
                leading_position = leading_position | 5'(k);
            if (lowest[k])
                lowest_position = lowest_position | 5'(k);
        end
        position = |leading ? leading_position : lowest_position;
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
