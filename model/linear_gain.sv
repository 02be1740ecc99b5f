// Passive network

`timescale 1ns/1ps

module linear_gain #(
    parameter FOLDER = "",
    parameter TABLE  = ""
) (
    input  real in_re,
    input  real in_im,
    output real out_re,
    output real out_im
);

    localparam real DEGREE = 3.14159265358979 / 180.0;

    real gain_re, gain_im;
    bit  loaded;

    // Read the gain
    // One line holds the magnitude and the phase in degrees.
    initial begin
        int    file, count;
        string line, path;
        real   magnitude, angle;

        path = {FOLDER, "/", TABLE};
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "linear_gain: cannot open %s", path);
        count = 0;
        while (count == 0 && $fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%f %f", magnitude, angle);
            if (count != 2)
                $fatal(1, "linear_gain: %s: cannot read line '%s'", path, line);
        end
        $fclose(file);
        if (count != 2 || magnitude <= 0.0)
            $fatal(1, "linear_gain: %s holds no positive gain", path);
        gain_re = magnitude * $cos(angle * DEGREE);
        gain_im = magnitude * $sin(angle * DEGREE);
        loaded  = 1;
    end

    // Apply the gain
    always @(in_re, in_im, loaded) begin
        out_re = loaded ? gain_re * in_re - gain_im * in_im : 0.0;
        out_im = loaded ? gain_re * in_im + gain_im * in_re : 0.0;
    end

endmodule
