// Real-number model of the converter
`timescale 1ns / 1ps

// Every figure comes from a parameter file that the block runs write (model/params.py). Voltages
// are at the core input (the hold node), currents are differential sink currents OnP - OnN, and
// slopes are those of the current that the comparators integrate, as far as it has developed.
module orrfoldsense_model #(
    parameter string PARAMETERS = "orrfoldsense.params",
    parameter real   STEP_NS = 0.05
) (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    output logic [5:0] dout,
    output logic       under,
    output logic       over
);

    localparam int MAX_CROSSINGS = 128;
    localparam int MAX_TABLE = 64;
    localparam int COMPARATORS = 19;

    // core crossings, one line per zero crossing of a fine output
    int  crossing_count = 0;
    int  crossing_output [MAX_CROSSINGS];
    real crossing_place [MAX_CROSSINGS];
    real crossing_slope [MAX_CROSSINGS];

    // coarse pair crossings
    real coarse_place [3];
    real coarse_slope [3];

    // comparators: 0 to 15 fine, 16 to 18 coarse
    real offset [COMPARATORS];
    real delay_ns [COMPARATORS];
    real regeneration_ns [COMPARATORS];
    real delay_current [COMPARATORS];
    real polarity = 1.0;

    // track-and-hold
    int  track_count = 0;
    real track_volts [MAX_TABLE];
    real track_tau_ns [MAX_TABLE];
    int  step_count = 0;
    real step_volts [MAX_TABLE];
    real step_size [MAX_TABLE];
    real memory = 0.0;
    real aperture_ns = 0.0;
    real track_start_ns = 1.0;

    // Read the parameter file
    initial begin : read_parameters
        int    file;
        int    fields;
        int    index;
        int    seen;
        real   first;
        real   second;
        real   third;
        string key;
        string rest;
        string file_name;

        for (int k = 0; k < COMPARATORS; k++) begin
            offset[k] = 0.0;
            delay_ns[k] = 0.0;
            regeneration_ns[k] = 0.0;
            delay_current[k] = 1.0;
        end
        seen = 0;
        file_name = PARAMETERS;
        if ($value$plusargs("orrfoldsense_params=%s", file_name))
            $display("orrfoldsense_model: parameters from %s", file_name);
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "orrfoldsense_model: cannot open %s", file_name);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s", key);
            if (fields != 1)
                break;
            if (key.len() > 0 && key[0] == "#") begin
                fields = $fgets(rest, file);
                continue;
            end
            fields = 0;
            if (key == "crossing") begin
                fields = $fscanf(file, "%d %f %f", index, first, second);
                if (fields != 3 || index < 0 || index > 15 || crossing_count == MAX_CROSSINGS)
                    $fatal(1, "orrfoldsense_model: bad crossing line in %s", file_name);
                crossing_output[crossing_count] = index;
                crossing_place[crossing_count] = first;
                crossing_slope[crossing_count] = second;
                crossing_count++;
            end else if (key == "coarse") begin
                fields = $fscanf(file, "%d %f %f", index, first, second);
                if (fields != 3 || index < 0 || index > 2)
                    $fatal(1, "orrfoldsense_model: bad coarse line in %s", file_name);
                coarse_place[index] = first;
                coarse_slope[index] = second;
                seen |= 1 << index;
            end else if (key == "offset") begin
                fields = $fscanf(file, "%d %f", index, first);
                if (fields != 2 || index < 0 || index >= COMPARATORS)
                    $fatal(1, "orrfoldsense_model: bad offset line in %s", file_name);
                offset[index] = first;
            end else if (key == "delay") begin
                fields = $fscanf(file, "%d %f %f %f", index, first, second, third);
                if (fields != 4 || index < 0 || index >= COMPARATORS || third <= 0.0)
                    $fatal(1, "orrfoldsense_model: bad delay line in %s", file_name);
                delay_ns[index] = first;
                regeneration_ns[index] = second;
                delay_current[index] = third;
            end else if (key == "polarity") begin
                fields = $fscanf(file, "%f", polarity);
                seen |= 1 << 3;
            end else if (key == "track") begin
                fields = $fscanf(file, "%f %f", first, second);
                if (fields != 2 || track_count == MAX_TABLE || second <= 0.0)
                    $fatal(1, "orrfoldsense_model: bad track line in %s", file_name);
                track_volts[track_count] = first;
                track_tau_ns[track_count] = second;
                track_count++;
            end else if (key == "hold_step") begin
                fields = $fscanf(file, "%f %f", first, second);
                if (fields != 2 || step_count == MAX_TABLE)
                    $fatal(1, "orrfoldsense_model: bad hold_step line in %s", file_name);
                step_volts[step_count] = first;
                step_size[step_count] = second;
                step_count++;
            end else if (key == "memory") begin
                fields = $fscanf(file, "%f", memory);
                seen |= 1 << 5;
            end else if (key == "aperture") begin
                fields = $fscanf(file, "%f", aperture_ns);
                seen |= 1 << 6;
            end else if (key == "track_start") begin
                fields = $fscanf(file, "%f", track_start_ns);
                seen |= 1 << 7;
            end else begin
                $fatal(1, "orrfoldsense_model: unknown key %s in %s", key, file_name);
            end
            if (fields <= 0)
                $fatal(1, "orrfoldsense_model: no value after %s in %s", key, file_name);
        end
        $fclose(file);
        if (seen != 239 || crossing_count < 64 || track_count == 0 || step_count == 0)
            $fatal(1, "orrfoldsense_model: %s is incomplete", file_name);
        for (int k = 1; k < track_count; k++)
            if (track_volts[k] <= track_volts[k - 1])
                $fatal(1, "orrfoldsense_model: track table of %s is not in rising order", file_name);
        for (int k = 1; k < step_count; k++)
            if (step_volts[k] <= step_volts[k - 1])
                $fatal(1, "orrfoldsense_model: hold_step table of %s is not in rising order", file_name);
    end

    // Interpolate the tables linearly, holding their end values
    function automatic real tracking_tau(input real x);
        if (x <= track_volts[0] || track_count == 1)
            return track_tau_ns[0];
        for (int k = 1; k < track_count; k++)
            if (x <= track_volts[k])
                return track_tau_ns[k - 1] + (track_tau_ns[k] - track_tau_ns[k - 1])
                       * (x - track_volts[k - 1]) / (track_volts[k] - track_volts[k - 1]);
        return track_tau_ns[track_count - 1];
    endfunction

    function automatic real hold_step(input real x);
        if (x <= step_volts[0] || step_count == 1)
            return step_size[0];
        for (int k = 1; k < step_count; k++)
            if (x <= step_volts[k])
                return step_size[k - 1] + (step_size[k] - step_size[k - 1])
                       * (x - step_volts[k - 1]) / (step_volts[k] - step_volts[k - 1]);
        return step_size[step_count - 1];
    endfunction

    // Differential current of a fine output, linear about its nearest crossing
    function automatic real fine_current(input int output_index, input real held);
        real distance;
        real nearest;
        nearest = 1.0e9;
        fine_current = 0.0;
        for (int k = 0; k < crossing_count; k++) begin
            if (crossing_output[k] == output_index) begin
                distance = held > crossing_place[k] ? held - crossing_place[k] : crossing_place[k] - held;
                if (distance < nearest) begin
                    nearest = distance;
                    fine_current = crossing_slope[k] * (held - crossing_place[k]);
                end
            end
        end
    endfunction

    // Track the input through the switch
    // Each step solves the RC exactly for an input that moves linearly over the step.
    real  hold_node = 0.9;
    real  last_vin = 0.9;
    real  previous_sample = 0.9;
    real  sample = 0.9;
    logic tracking = 1'b1;

    always begin : track
        real tau;
        real slope;
        #(STEP_NS);
        tau = tracking_tau(vin);
        slope = (vin - last_vin) / STEP_NS;
        if (tracking)
            hold_node = vin - tau * slope + (hold_node - last_vin + tau * slope) * $exp(-STEP_NS / tau);
        last_vin = vin;
    end

    // Hold at the sampling instant, with the hold step and the memory of the last step
    always @(posedge clk) begin
        #(aperture_ns);
        tracking = 1'b0;
        sample = hold_node + hold_step(hold_node) + memory * (hold_node - previous_sample);
        previous_sample = hold_node;
    end

    // Decide at the strobe, and return to track after the boost
    logic [15:0] fine = '0;
    logic [2:0]  coarse = '0;
    logic [15:0] fine_decision;
    logic [2:0]  coarse_decision;
    logic [COMPARATORS-1:0] late;
    real  last_rise = 0.0;
    real  half_period = 5.0;

    always @(posedge clk) begin
        if (last_rise > 0.0)
            half_period = 0.5 * ($realtime - last_rise);
        last_rise = $realtime;
    end

    always @(negedge clk) begin : strobe
        real current;
        real margin;
        real delay;
        for (int k = 0; k < COMPARATORS; k++) begin
            if (k < 16)
                current = fine_current(k, sample);
            else
                current = coarse_slope[k - 16] * (sample - coarse_place[k - 16]);
            margin = polarity * (current - offset[k]);
            if (margin == 0.0)
                delay = 1.0e9;
            else
                delay = delay_ns[k] + regeneration_ns[k] * $ln(delay_current[k] / (margin > 0.0 ? margin : -margin));
            late[k] = delay > half_period;
            if (k < 16)
                fine_decision[k] = margin > 0.0;
            else
                coarse_decision[k - 16] = margin > 0.0;
        end
        fork
            begin
                #(track_start_ns);
                tracking = 1'b1;
            end
        join_none

        // A comparator that regenerates past the next sampling edge keeps its last word
        #(0.5 * half_period);
        for (int k = 0; k < 16; k++)
            if (!late[k])
                fine[k] = fine_decision[k];
        for (int k = 0; k < 3; k++)
            if (!late[16 + k])
                coarse[k] = coarse_decision[k];
    end

    // Encode on the next falling edge, the strobe of the following sample
    logic encoder_clock;
    assign encoder_clock = ~clk;

    encoder encode (
        .clk    (encoder_clock),
        .rst_n  (rst_n),
        .fine   (fine),
        .coarse (coarse),
        .dout   (dout),
        .under  (under),
        .over   (over)
    );

endmodule
