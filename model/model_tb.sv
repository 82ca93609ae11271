// Stimulus and code record for the model
`timescale 1ns / 1ps

// The clock rises at (k + 0.5) periods, as in the transistor benches, and the code of sample k is
// read half a period after the next rising edge.
module model_tb;

    real   period_ns = 10.0;
    real   sine_mhz = 0.0;
    real   amplitude = 0.0;
    real   centre = 1.05;
    int    first = 4;
    int    samples = 0;
    string pwl_name = "";
    string out_name = "codes.txt";

    real   vin = 1.05;
    logic  clk = 1'b0;
    logic  rst_n = 1'b0;
    logic [5:0] dout;
    logic  under;
    logic  over;

    orrfoldsense_model model (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .dout  (dout),
        .under (under),
        .over  (over)
    );

    // Piecewise-linear input from a file of time (ns) and voltage pairs
    int  pwl_count = 0;
    real pwl_time [$];
    real pwl_value [$];

    function automatic real pwl_at(input real instant);
        if (instant <= pwl_time[0])
            return pwl_value[0];
        for (int k = 1; k < pwl_count; k++)
            if (instant <= pwl_time[k])
                return pwl_value[k - 1] + (pwl_value[k] - pwl_value[k - 1])
                       * (instant - pwl_time[k - 1]) / (pwl_time[k] - pwl_time[k - 1]);
        return pwl_value[pwl_count - 1];
    endfunction

    // Read the stimulus settings
    initial begin : settings
        int  file;
        int  fields;
        real instant;
        real level;
        if (!$value$plusargs("samples=%d", samples) || samples <= 0)
            $fatal(1, "model_tb: +samples=N is required");
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("out=%s", out_name));
        if ($value$plusargs("sine_mhz=%f", sine_mhz)) begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("centre=%f", centre))
                $fatal(1, "model_tb: a sine needs +amplitude and +centre");
        end else if ($value$plusargs("pwl=%s", pwl_name)) begin
            file = $fopen(pwl_name, "r");
            if (file == 0)
                $fatal(1, "model_tb: cannot open %s", pwl_name);
            while (!$feof(file)) begin
                fields = $fscanf(file, "%f %f", instant, level);
                if (fields == 2) begin
                    if (pwl_count > 0 && instant <= pwl_time[pwl_count - 1])
                        $fatal(1, "model_tb: time does not rise in %s", pwl_name);
                    pwl_time.push_back(instant);
                    pwl_value.push_back(level);
                    pwl_count++;
                end else if (fields > 0 || !$feof(file)) begin
                    $fatal(1, "model_tb: unparsed line in %s", pwl_name);
                end
            end
            $fclose(file);
            if (pwl_count < 2)
                $fatal(1, "model_tb: %s holds fewer than two points", pwl_name);
        end else begin
            $fatal(1, "model_tb: give +sine_mhz or +pwl");
        end
    end

    // Drive the input
    // Copy the time into a real first, because Verilator truncates $realtime to whole time units
    // inside an expression
    always begin : drive
        real now;
        #0.05;
        now = $realtime;
        if (pwl_count > 0)
            vin = pwl_at(now);
        else
            vin = centre + amplitude * $sin(2.0 * 3.14159265358979 * sine_mhz * 1.0e-3 * now);
    end

    // Run the clock and lift reset after two periods
    initial begin : clock
        #(0.5 * period_ns);
        forever begin
            clk = 1'b1;
            #(0.5 * period_ns);
            clk = 1'b0;
            #(0.5 * period_ns);
        end
    end

    initial begin
        #(2.0 * period_ns);
        rst_n = 1'b1;
    end

    // Record each sample's word
    initial begin : record
        int file;
        file = $fopen(out_name, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", out_name);
        #(0.5 * period_ns + first * period_ns + 2.0 * period_ns);
        for (int k = 0; k < samples; k++) begin
            $fdisplay(file, "%0d %0d %0d %0d", first + k, dout, under, over);
            #(period_ns);
        end
        $fclose(file);
        $display("model_tb: %0d samples written to %s", samples, out_name);
        $finish;
    end

endmodule
