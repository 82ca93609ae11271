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
