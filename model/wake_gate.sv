// Wake-up envelope

`timescale 1ns/1ps

module wake_gate #(
    parameter real SETTLE_NS = 31.3,
    parameter real STEP_NS   = 0.25
) (
    input  logic bias_en,
    input  logic casc_en,
    input  real  in_re,
    input  real  in_im,
    output real  out_re,
    output real  out_im
);

    // The output rises as 1 - exp(-t/tau) from the casc_en edge and comes
    // within 0.5 dB of its final level at SETTLE_NS.
    localparam real WINDOW = 1.0 - 10.0 ** (-0.5 / 20.0);
    localparam real TAU_NS = SETTLE_NS / $ln(1.0 / WINDOW);

    real scale;
    real start_ns;

    // Follow the enables
    initial scale = 0.0;

    always @(bias_en, casc_en) begin
        if (bias_en !== 1'b1 || casc_en !== 1'b1)
            scale = 0.0;
        else
            start_ns = $realtime;
    end

    // Step the settling
    always #(STEP_NS) begin
        if (bias_en === 1'b1 && casc_en === 1'b1 && scale < 1.0) begin
            scale = 1.0 - $exp(-($realtime - start_ns) / TAU_NS);
            if (scale > 1.0 - 1e-9)
                scale = 1.0;
        end
    end

    // Scale the output
    always @(in_re, in_im, scale) begin
        out_re = scale * in_re;
        out_im = scale * in_im;
    end

endmodule
