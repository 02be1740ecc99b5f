// Memoryless stage

`timescale 1ns/1ps

module am_stage #(
    parameter FOLDER = "",
    parameter TABLE  = ""
) (
    input  real in_re,
    input  real in_im,
    output real out_re,
    output real out_im
);

    localparam int  MAX_POINTS = 1024;
    localparam real DEGREE     = 3.14159265358979 / 180.0;

    real input_v  [MAX_POINTS];
    real output_v [MAX_POINTS];
    real phase    [MAX_POINTS];
    int  points;
    int  over_range;
    bit  loaded;

    // Read the table
    // Each line holds the input amplitude, the output amplitude (both V peak)
    // and the phase shift in degrees, with the input rising.
    initial begin
        int    file, count;
        string line, path;
        real   a, b, c;

        points     = 0;
        over_range = 0;
        path = {FOLDER, "/", TABLE};
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "am_stage: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%f %f %f", a, b, c);
            if (count != 3)
                $fatal(1, "am_stage: %s: cannot read line '%s'", path, line);
            if (points == MAX_POINTS)
                $fatal(1, "am_stage: %s holds more than %0d points", path, MAX_POINTS);
            if (a <= 0.0 || b <= 0.0 || (points > 0 && a <= input_v[points - 1]))
                $fatal(1, "am_stage: %s: amplitudes must be positive and the input must rise", path);
            input_v[points]  = a;
            output_v[points] = b;
            phase[points]    = c;
            points++;
        end
        $fclose(file);
        if (points < 2)
            $fatal(1, "am_stage: %s holds fewer than two points", path);
        loaded = 1;
    end

    // Look up the output
    // Under the first point the stage is linear. Over the last it holds the
    // last output and counts the sample, because the sweep never drove it there.
    always @(in_re, in_im, loaded) begin
        real amplitude, gain, shift, fraction, angle;
        int  low, high, middle;

        amplitude = $sqrt(in_re * in_re + in_im * in_im);
        if (!loaded || amplitude == 0.0) begin
            out_re = 0.0;
            out_im = 0.0;
        end else begin
            if (amplitude <= input_v[0]) begin
                gain  = output_v[0] / input_v[0];
                shift = phase[0];
            end else if (amplitude >= input_v[points - 1]) begin
                if (amplitude > input_v[points - 1] * (1.0 + 1e-9))
                    over_range++;
                gain  = output_v[points - 1] / amplitude;
                shift = phase[points - 1];
            end else begin
                low  = 0;
                high = points - 1;
                while (high - low > 1) begin
                    middle = (low + high) / 2;
                    if (input_v[middle] <= amplitude)
                        low = middle;
                    else
                        high = middle;
                end
                fraction = (amplitude - input_v[low]) / (input_v[high] - input_v[low]);
                gain  = (output_v[low] + fraction * (output_v[high] - output_v[low])) / amplitude;
                shift = phase[low] + fraction * (phase[high] - phase[low]);
            end
            angle  = shift * DEGREE;
            out_re = gain * (in_re * $cos(angle) - in_im * $sin(angle));
            out_im = gain * (in_re * $sin(angle) + in_im * $cos(angle));
        end
    end

endmodule
