// Encoder testbench
`timescale 1ns / 1ps

module encoder_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] fine = '0;
    logic [2:0]  coarse = '0;
    logic [5:0]  dout;
    logic        under;
    logic        over;
    int          failures = 0;
    int          checks = 0;

    encoder dut (.*);

    always #5 clk = ~clk;

    // Icarus takes an if on $isunknown even when it returns 0, so test the XOR reduction instead
    function automatic logic unknown_output();
        return (^{dout, under, over}) === 1'bx;
    endfunction

    // Ideal comparators for an input of 'position' LSB, coarse thresholds moved by 'shift' LSB
    function automatic logic [15:0] fine_bits(input int position);
        logic [15:0] bits;
        for (int n = 0; n < 16; n++)
            bits[n] = ((((position - n) % 32) + 32) % 32) < 16;
        return bits;
    endfunction

    function automatic logic [2:0] coarse_bits(input int position, input int shift);
        logic [2:0] bits;
        for (int c = 0; c < 3; c++)
            bits[c] = position >= 16 * (c + 1) + shift;
        return bits;
    endfunction

    // Ring of the clean code at 'position', flipped over 'length' positions from 'first'
    function automatic logic [31:0] ring_bits(input int position);
        logic [31:0] bits;
        for (int k = 0; k < 32; k++)
            bits[k] = ((((position - k) % 32) + 32) % 32) < 16;
        return bits;
    endfunction

    function automatic logic [31:0] flip(input logic [31:0] ring, input int first, input int length);
        logic [31:0] bits;
        int k;
        bits = ring;
        for (int j = 0; j < length; j++) begin
            k = (((first + j) % 32) + 32) % 32;
            bits[k] = ~bits[k];
            bits[(k + 16) % 32] = ~bits[(k + 16) % 32];
        end
        return bits;
    endfunction

    // Expected word {under, over, code} for a ring position and coarse bits
    function automatic logic [7:0] code_word(input int position, input logic [2:0] c);
        int p;
        int region;
        int fold;
        p = ((position % 32) + 32) % 32;
        region = int'(c[0]) + int'(c[1]) + int'(c[2]);
        if (region % 2 == p / 16)
            fold = region;
        else if (p % 16 < 8)
            fold = region + 1;
        else
            fold = region - 1;
        if (fold < 0)
            return {2'b10, 6'd0};
        if (fold > 3)
            return {2'b01, 6'd63};
        return {2'b00, 6'(16 * fold + p % 16)};
    endfunction

    // Allowed words of the next check
    logic [7:0] allowed [64];
    int         allowed_count = 0;

    function automatic void allow(input logic [7:0] word);
        allowed[allowed_count] = word;
        allowed_count++;
    endfunction

    // Allow every run end of a ring, and the positions up to 'reach' beside each
    function automatic void allow_run_ends(input logic [31:0] ring, input logic [2:0] c, input int reach);
        for (int k = 0; k < 32; k++)
            if (ring[k] && !ring[(k + 1) % 32])
                for (int step = -reach; step <= reach; step++)
                    allow(code_word(k + step, c));
    endfunction

    // Compare the registered result with the allowed words, each widened by 'spread' codes
    task automatic apply_any(input logic [15:0] f, input logic [2:0] c, input int spread, input string what);
        bit hit;
        string list;
        logic [7:0] word;
        @(negedge clk);
        fine = f;
        coarse = c;
        @(posedge clk);
        #1;
        checks++;
        hit = 1'b0;
        for (int n = 0; n < allowed_count && !hit; n++) begin
            word = allowed[n];
            hit = !unknown_output() && {under, over} == word[7:6]
                  && int'(dout) >= int'(word[5:0]) - spread && int'(dout) <= int'(word[5:0]) + spread;
        end
        if (!hit) begin
            failures++;
            list = "";
            for (int n = 0; n < allowed_count; n++) begin
                word = allowed[n];
                list = {list, $sformatf(" %0d/%b%b", word[5:0], word[7], word[6])};
            end
            $display("FAIL %s: fine %h coarse %b gave %0d/%b%b, expected within %0d of%s",
                     what, f, c, dout, under, over, spread, list);
        end
        allowed_count = 0;
    endtask

    // Apply one word and compare the registered result
    task automatic apply(input logic [15:0] f, input logic [2:0] c, input int low, input int high,
                         input logic want_under, input logic want_over, input string what);
        @(negedge clk);
        fine = f;
        coarse = c;
        @(posedge clk);
        #1;
        checks++;
        if (unknown_output() || dout < low || dout > high
            || under !== want_under || over !== want_over) begin
            failures++;
            $display("FAIL %s: fine %h coarse %b gave %0d under %b over %b, expected %0d..%0d under %b over %b",
                     what, f, c, dout, under, over, low, high, want_under, want_over);
        end
    endtask

    initial begin
        // Check the outputs while reset is held
        repeat (3) @(posedge clk);
        #1;
        if (unknown_output() || dout != 0 || under || over) begin
            failures++;
            $display("FAIL reset: outputs %b %b %b", dout, under, over);
        end
        rst_n = 1'b1;

        // Sweep every code with coarse thresholds off by up to 7 LSB
        $display("encoder_tb: sweep of codes -8 to 71 with coarse shifts -7 to 7");
        for (int shift = -7; shift <= 7; shift++)
            for (int position = -8; position < 72; position++) begin
                int code;
                code = position < 0 ? 0 : position > 63 ? 63 : position;
                apply(fine_bits(position), coarse_bits(position, shift), code, code,
                      position < 0, position > 63, $sformatf("code %0d shift %0d", position, shift));
            end

        // Flip one fine bit next to the transition: the code may move by one LSB only
        $display("encoder_tb: single bubbles beside the transition");
        for (int position = 1; position < 63; position++)
            for (int side = -2; side <= 2; side++) begin
                logic [15:0] bits;
                int flipped;
                bits = fine_bits(position);
                flipped = (((position + side) % 16) + 16) % 16;
                bits[flipped] = ~bits[flipped];
                apply(bits, coarse_bits(position, 0), position - 2 < 0 ? 0 : position - 2,
                      position + 2 > 63 ? 63 : position + 2, 1'b0, 1'b0,
                      $sformatf("bubble code %0d side %0d", position, side));
            end

        // Holes inside the run and islands beyond its end: the code has two run ends
        $display("encoder_tb: two run ends, holes and islands of 2 and 3 positions");
        for (int position = 0; position < 64; position++)
            for (int length = 2; length <= 3; length++)
                for (int distance = 1; distance <= 8; distance++) begin
                    logic [31:0] ring;
                    logic [2:0]  c;
                    c = coarse_bits(position, 0);
                    ring = flip(ring_bits(position), position - distance - length + 1, length);
                    allow(code_word(position, c));
                    allow(code_word(position - distance - length, c));
                    apply_any(ring[15:0], c, 1, "hole");
                    ring = flip(ring_bits(position), position + distance + 1, length);
                    allow(code_word(position, c));
                    allow(code_word(position + distance + length, c));
                    apply_any(ring[15:0], c, 1, "island");
                end

        // A hole and an island, or two holes: the code has three run ends
        $display("encoder_tb: three run ends");
        for (int position = 0; position < 64; position++)
            for (int near = 1; near <= 4; near++)
                for (int far = 1; far <= 4; far++) begin
                    logic [31:0] ring;
                    logic [2:0]  c;
                    c = coarse_bits(position, 0);
                    ring = flip(flip(ring_bits(position), position - near - 1, 2), position + far + 1, 2);
                    allow_run_ends(ring, c, 0);
                    apply_any(ring[15:0], c, 1, "hole and island");
                    ring = flip(flip(ring_bits(position), position - near - 1, 2), position - near - far - 4, 2);
                    allow_run_ends(ring, c, 0);
                    apply_any(ring[15:0], c, 1, "two holes");
                end

        // All ones and all zeros are the clean codes of positions 15 and 31
        $display("encoder_tb: all-ones and all-zeros fine codes with every coarse word");
        for (int word = 0; word < 8; word++) begin
            logic [7:0] expected;
            expected = code_word(15, 3'(word));
            apply(16'hffff, 3'(word), expected[5:0], expected[5:0], expected[7], expected[6],
                  $sformatf("all ones coarse %b", 3'(word)));
            expected = code_word(31, 3'(word));
            apply(16'h0000, 3'(word), expected[5:0], expected[5:0], expected[7], expected[6],
                  $sformatf("all zeros coarse %b", 3'(word)));
        end

        // Every fine code with three run ends, and every eighth with five, must read within one
        // position of one of them
        $display("encoder_tb: fine codes with three and five run ends");
        for (int word = 0; word < 65536; word++) begin
            logic [31:0] ring;
            logic [31:0] ends;
            logic [2:0]  c;
            ring = {~word[15:0], word[15:0]};
            ends = ring & ~{ring[0], ring[31:1]};
            if ($countones(ends) == 3 || ($countones(ends) == 5 && word % 8 == 0)) begin
                c = coarse_bits(16 * (word % 4) + 8, 0);
                allow_run_ends(ring, c, 1);
                apply_any(word[15:0], c, 0, "every code");
            end
        end

        // Assert reset again in the middle of operation
        $display("encoder_tb: reset during operation");
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        checks++;
        if (unknown_output() || dout != 0 || under || over) begin
            failures++;
            $display("FAIL reset during operation: outputs %b %b %b", dout, under, over);
        end

        $display("encoder_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "encoder_tb failed");
        $finish;
    end

endmodule
