// Encoder bench around the converter model
`timescale 1ns / 1ps

module encoder_sim_tb;

    localparam real LSB = 0.5 / 64;
    localparam real BOTTOM = 0.8;
    localparam real PI = 3.14159265358979;
    localparam real MARGIN = 0.02;
    localparam int  RESET_CYCLES = 6;

    localparam int NONE = -1;
    localparam int RESET = 0;
    localparam int STATIC = 1;
    localparam int FLAGGED = 2;
    localparam int RAMP = 3;
    localparam int SINE = 4;
    localparam int RUN_ENDS = 5;
    localparam int COARSE_SHIFT = 6;
    localparam int SECTIONS = 7;

    localparam int STEADY = 0;
    localparam int RISING = 1;
    localparam int WAVE = 2;

    // Model, and a second encoder driven directly
    real         vin = 1.05;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [5:0]  dout;
    logic        under;
    logic        over;
    logic [15:0] fine = '0;
    logic [2:0]  coarse = '0;
    logic [5:0]  direct_dout;
    logic        direct_under;
    logic        direct_over;

    orrfoldsense_model model (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .dout  (dout),
        .under (under),
        .over  (over)
    );

    encoder direct (
        .clk    (clk),
        .rst_n  (rst_n),
        .fine   (fine),
        .coarse (coarse),
        .dout   (direct_dout),
        .under  (direct_under),
        .over   (direct_over)
    );

    // Counts and the record file
    int  record;
    int  checks [SECTIONS];
    int  failures [SECTIONS];
    int  reset_unknowns = 0;
    bit  reset_released = 1'b0;
    bit  model_done = 1'b0;
    bit  direct_done = 1'b0;

    function automatic string section_name(input int section);
        case (section)
            RESET:    return "reset";
            STATIC:   return "static";
            FLAGGED:  return "flagged";
            RAMP:     return "ramp";
            SINE:     return "sine";
            RUN_ENDS: return "run_ends";
            COARSE_SHIFT: return "coarse_shift";
            default:  return "none";
        endcase
    endfunction

    function automatic void mismatch(input int section, input string input_text, input string expected,
                                     input string read);
        failures[section]++;
        $display("encoder_sim_tb: mismatch %s input %s expected %s read %s",
                 section_name(section), input_text, expected, read);
        $fdisplay(record, "mismatch %s input %s expected %s read %s", section_name(section), input_text,
                  expected, read);
    endfunction

    function automatic bit unknown(input logic [7:0] bits);
        for (int k = 0; k < 8; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                return 1'b1;
        return 1'b0;
    endfunction

    // Output words as text: the code, then u or o for a flag
    function automatic string word_text(input logic [5:0] code, input logic low, input logic high);
        if (unknown({code, low, high}))
            return $sformatf("%b%b%b", code, low, high);
        word_text = $sformatf("%0d", code);
        if (low)
            word_text = {word_text, "u"};
        if (high)
            word_text = {word_text, "o"};
    endfunction

    // Expected word {under, over, code} of an input position in LSB
    function automatic logic [7:0] position_word(input int position);
        if (position < 0)
            return {2'b10, 6'd0};
        if (position > 63)
            return {2'b01, 6'd63};
        return {2'b00, 6'(position)};
    endfunction

    // Expected word of ring position 'position' under the coarse bits 'bits'
    function automatic logic [7:0] ring_word(input int position, input logic [2:0] bits);
        int p;
        int region;
        int fold;
        p = ((position % 32) + 32) % 32;
        region = int'(bits[0]) + int'(bits[1]) + int'(bits[2]);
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

    // Run the clock, rising at 5 ns and every 10 ns after
    initial begin : clock
        #5.0;
        forever begin
            clk = 1'b1;
            #5.0;
            clk = 1'b0;
            #5.0;
        end
    end

    // Drive the input between the model's time steps
    int  drive_mode = WAVE;
    real level = 1.05;
    real ramp_from = 0.0;
    real ramp_rate = 0.0;
    real wave_centre = 1.05;
    real wave_amplitude = 0.25;
    real wave_mhz = 1.0;
    real mode_start = 0.0;

    initial begin : drive
        real now;
        #0.025;
        forever begin
            now = $realtime;
            if (drive_mode == STEADY)
                vin = level;
            else if (drive_mode == RISING)
                vin = ramp_from + ramp_rate * (now - mode_start);
            else
                vin = wave_centre + wave_amplitude * $sin(2.0 * PI * wave_mhz * 1.0e-3 * (now - mode_start));
            #0.05;
        end
    end

    // Check both encoders at every edge while reset is held, then for unknowns after release
    task automatic check_reset(input string edge_name, input bit held);
        string input_text;
        logic [7:0] words [2];
        words[0] = {dout, under, over};
        words[1] = {direct_dout, direct_under, direct_over};
        for (int n = 0; n < 2; n++) begin
            if (n == 0)
                input_text = $sformatf("model@%.1fns", $realtime);
            else
                input_text = $sformatf("direct@%.1fns", $realtime);
            checks[RESET]++;
            if (unknown(words[n])) begin
                reset_unknowns++;
                $display("encoder_sim_tb: unknown reset input %s read %b", input_text, words[n]);
                $fdisplay(record, "unknown reset input %s read %b", input_text, words[n]);
            end else if (held && words[n] != 8'd0) begin
                mismatch(RESET, {input_text, ",", edge_name}, "0",
                         word_text(words[n][7:2], words[n][1], words[n][0]));
            end
        end
    endtask

    initial begin : reset_test
        string name;
        if (!$value$plusargs("record=%s", name))
            $fatal(1, "encoder_sim_tb: +record=FILE is required");
        record = $fopen(name, "w");
        if (record == 0)
            $fatal(1, "encoder_sim_tb: cannot write %s", name);
        for (int s = 0; s < SECTIONS; s++) begin
            checks[s] = 0;
            failures[s] = 0;
        end

        $display("encoder_sim_tb: reset held for %0d cycles with the input moving", RESET_CYCLES);
        #1.0;
        rst_n = 1'b0;
        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #0.1;
            check_reset("rise", 1'b1);
            @(negedge clk);
            #0.1;
            check_reset("fall", 1'b1);
        end
        rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #0.1;
            check_reset("rise", 1'b0);
        end
        reset_released = 1'b1;
    end

    // Move the direct encoder's inputs while reset is held
    initial begin : reset_inputs
        int step;
        step = 0;
        forever begin
            @(negedge clk);
            if (reset_released)
                break;
            fine = 16'(step * 16'h2f5b + 16'h0137);
            coarse = 3'(step);
            step++;
        end
    end

    // Note each model sample's input at its rising edge, and check its word two cycles later
    int  section_now = NONE;
    int  sampled_section;
    real sampled_input;
    int  checked_section;
    real checked_input;

    initial begin
        sampled_section = NONE;
        sampled_input = 0.0;
        checked_section = NONE;
        checked_input = 0.0;
    end

    // The model registers its word on the falling edge, so the word is read on a rising edge
    always @(posedge clk) begin
        if (checked_section != NONE)
            check_sample(checked_section, checked_input);
        checked_section <= sampled_section;
        checked_input <= sampled_input;
        sampled_section <= section_now;
        sampled_input <= vin;
    end

    function automatic void check_sample(input int section, input real volts);
        real        position;
        real        nearest;
        logic [7:0] first;
        logic [7:0] second;
        logic [7:0] read;
        string      expected;
        position = (volts - BOTTOM) / LSB;
        nearest = $floor(position + 0.5);
        first = position_word($rtoi($floor(position)));
        second = first;
        if (position - nearest < MARGIN && nearest - position < MARGIN) begin
            first = position_word($rtoi(nearest) - 1);
            second = position_word($rtoi(nearest));
        end
        read = {under, over, dout};
        checks[section]++;
        if (unknown(read) || (read != first && read != second)) begin
            expected = word_text(first[5:0], first[7], first[6]);
            if (second != first)
                expected = {expected, "|", word_text(second[5:0], second[7], second[6])};
            mismatch(section, $sformatf("%0.6fV", volts), expected, word_text(dout, under, over));
        end
    endfunction

    // Hold the input at a level for two samples, changing it at a falling edge
    task automatic hold_level(input int section, input real volts);
        @(negedge clk);
        drive_mode = STEADY;
        level = volts;
        section_now = section;
        @(negedge clk);
    endtask

    initial begin : model_sequence
        real now;
        wait (reset_released);

        $display("encoder_sim_tb: static inputs at the centre of every code");
        for (int code = 0; code < 64; code++)
            hold_level(STATIC, BOTTOM + (code + 0.5) * LSB);

        $display("encoder_sim_tb: static inputs in the flagged ranges below 0.8 V and above 1.3 V");
        for (int code = -8; code < 72; code++)
            if (code < 0 || code > 63)
                hold_level(FLAGGED, BOTTOM + (code + 0.5) * LSB);

        // Start the ramp so that its first checked sample, 15 ns on, lies at -7.9 LSB
        $display("encoder_sim_tb: ramp from -7.9 to 71.85 LSB at 0.25 LSB a sample");
        @(negedge clk);
        now = $realtime;
        section_now = NONE;
        ramp_from = BOTTOM - 7.9 * LSB;
        ramp_rate = 0.025 * LSB;
        mode_start = now + 15.0;
        drive_mode = RISING;
        @(negedge clk);
        section_now = RAMP;
        repeat (320) @(negedge clk);

        $display("encoder_sim_tb: full-scale sine, 7 cycles in 512 samples");
        now = $realtime;
        section_now = NONE;
        wave_centre = 1.05;
        wave_amplitude = 0.25;
        wave_mhz = 100.0 * 7.0 / 512.0;
        mode_start = now;
        drive_mode = WAVE;
        @(negedge clk);
        section_now = SINE;
        repeat (512) @(negedge clk);
        section_now = NONE;

        // Let the last samples reach the checker
        repeat (3) @(negedge clk);
        model_done = 1'b1;
    end

    // Cases for the direct encoder: a ring of the clean code with clusters of flipped positions
    logic [7:0] allowed [64];
    int         allowed_count = 0;
    int         spread = 0;
    int         case_section = RUN_ENDS;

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

    function automatic logic [2:0] coarse_bits(input int position, input int shift);
        logic [2:0] bits;
        for (int c = 0; c < 3; c++)
            bits[c] = position >= 16 * (c + 1) + shift;
        return bits;
    endfunction

    function automatic void allow(input logic [7:0] word);
        allowed[allowed_count] = word;
        allowed_count++;
    endfunction

    function automatic void allow_run_ends(input logic [31:0] ring, input logic [2:0] bits);
        for (int k = 0; k < 32; k++)
            if (ring[k] && !ring[(k + 1) % 32])
                allow(ring_word(k, bits));
    endfunction

    // Compare the direct encoder with the words allowed for the case applied one cycle earlier
    function automatic void check_case();
        bit         hit;
        logic [7:0] word;
        logic [7:0] read;
        string      expected;
        read = {direct_under, direct_over, direct_dout};
        hit = 1'b0;
        for (int n = 0; n < allowed_count && !hit; n++) begin
            word = allowed[n];
            hit = !unknown(read) && read[7:6] == word[7:6]
                  && int'(read[5:0]) >= int'(word[5:0]) - spread && int'(read[5:0]) <= int'(word[5:0]) + spread;
        end
        checks[case_section]++;
        if (!hit) begin
            expected = "";
            for (int n = 0; n < allowed_count; n++) begin
                word = allowed[n];
                if (n > 0)
                    expected = {expected, "|"};
                if (spread > 0 && word[7:6] == 2'b00)
                    expected = {expected, $sformatf("%0d..%0d", word[5:0] == 0 ? 0 : word[5:0] - 1,
                                                    word[5:0] == 63 ? 63 : word[5:0] + 1)};
                else
                    expected = {expected, word_text(word[5:0], word[7], word[6])};
            end
            mismatch(case_section, $sformatf("fine=%h,coarse=%b", fine, coarse), expected,
                     word_text(direct_dout, direct_under, direct_over));
        end
    endfunction

    initial begin : direct_sequence
        logic [31:0] ring;
        logic [2:0]  bits;
        wait (reset_released);

        // Holes inside the run and islands beyond its end, read within one code of either end
        $display("encoder_sim_tb: direct cases with two run ends, holes and islands of 2 and 3 positions");
        for (int position = 0; position < 64; position++)
            for (int length = 2; length <= 3; length++)
                for (int distance = 1; distance <= 8; distance++) begin
                    bits = coarse_bits(position, 0);
                    ring = flip(ring_bits(position), position - distance - length + 1, length);
                    next_case(RUN_ENDS, ring[15:0], bits, 1);
                    allow(ring_word(position, bits));
                    allow(ring_word(position - distance - length, bits));
                    ring = flip(ring_bits(position), position + distance + 1, length);
                    next_case(RUN_ENDS, ring[15:0], bits, 1);
                    allow(ring_word(position, bits));
                    allow(ring_word(position + distance + length, bits));
                end

        // A hole with an island, or two holes, read within one code of any run end
        $display("encoder_sim_tb: direct cases with three run ends");
        for (int position = 0; position < 64; position++)
            for (int near = 1; near <= 3; near++)
                for (int far = 1; far <= 3; far++) begin
                    bits = coarse_bits(position, 0);
                    ring = flip(flip(ring_bits(position), position - near - 1, 2), position + far + 1, 2);
                    next_case(RUN_ENDS, ring[15:0], bits, 1);
                    allow_run_ends(ring, bits);
                    ring = flip(flip(ring_bits(position), position - near - 1, 2), position - near - far - 4, 2);
                    next_case(RUN_ENDS, ring[15:0], bits, 1);
                    allow_run_ends(ring, bits);
                end

        $display("encoder_sim_tb: direct cases with all-ones and all-zeros fine codes");
        for (int word = 0; word < 8; word++) begin
            next_case(RUN_ENDS, 16'hffff, 3'(word), 0);
            allow(ring_word(15, 3'(word)));
            next_case(RUN_ENDS, 16'h0000, 3'(word), 0);
            allow(ring_word(31, 3'(word)));
        end

        // Clean codes with the coarse thresholds off by up to 7 LSB, within the fold correction's reach
        $display("encoder_sim_tb: direct clean codes -8 to 71 with coarse shifts -7 to 7");
        for (int shift = -7; shift <= 7; shift++)
            for (int position = -8; position < 72; position++) begin
                ring = ring_bits(position);
                next_case(COARSE_SHIFT, ring[15:0], coarse_bits(position, shift), 0);
                allow(position_word(position));
            end

        next_case(NONE, 16'h0000, 3'b000, 0);
        direct_done = 1'b1;
    end

    // Check the previous case and clear its allowed words, then apply the next case at the same edge
    task automatic next_case(input int section, input logic [15:0] f, input logic [2:0] c, input int width);
        @(negedge clk);
        if (allowed_count > 0)
            check_case();
        allowed_count = 0;
        case_section = section;
        fine = f;
        coarse = c;
        spread = width;
    endtask

    // Write the totals once both sequences are done
    initial begin : totals
        int total_checks;
        int total_failures;
        wait (model_done && direct_done);
        total_checks = 0;
        total_failures = 0;
        for (int s = 0; s < SECTIONS; s++) begin
            $fdisplay(record, "section %s checks %0d failures %0d", section_name(s), checks[s], failures[s]);
            total_checks += checks[s];
            total_failures += failures[s];
        end
        $fdisplay(record, "summary checks %0d failures %0d reset_unknowns %0d", total_checks, total_failures,
                  reset_unknowns);
        $fdisplay(record, "end");
        $fclose(record);
        $display("encoder_sim_tb: %0d checks, %0d failures, %0d unknown outputs around reset", total_checks,
                 total_failures, reset_unknowns);
        $finish;
    end

endmodule
