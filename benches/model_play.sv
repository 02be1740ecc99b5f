// Envelope player for the chain model

`timescale 1ns/1ps

module model_play #(
    parameter TABLES   = "model/tables/tt",
    parameter INPUT    = "envelope_in.txt",
    parameter OUTPUT   = "envelope_out.txt",
    parameter real   STEP_NS  = 12.5,
    parameter real   START_NS = 300.0
);

    logic bias_en, casc_en;
    real  in_re, in_im, out_re, out_im;

    trillium_model #(.TABLES(TABLES)) chain (
        .bias_en(bias_en), .casc_en(casc_en),
        .in_re(in_re), .in_im(in_im), .out_re(out_re), .out_im(out_im));

    // Wake the chain, then play every sample
    // The output is read half a step after each sample, well after the
    // memoryless stages have followed it.
    initial begin
        int    source, sink, count, samples;
        string line;
        real   re, im;

        in_re   = 0.0;
        in_im   = 0.0;
        bias_en = 1'b0;
        casc_en = 1'b0;
        source  = $fopen(INPUT, "r");
        sink    = $fopen(OUTPUT, "w");
        if (source == 0)
            $fatal(1, "model_play: cannot open %s", INPUT);
        if (sink == 0)
            $fatal(1, "model_play: cannot write %s", OUTPUT);

        #10 bias_en = 1'b1;
        #25 casc_en = 1'b1;
        #(START_NS - 35.0);

        samples = 0;
        while ($fgets(line, source) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%f %f", re, im);
            if (count != 2)
                $fatal(1, "model_play: %s: cannot read line '%s'", INPUT, line);
            in_re = re;
            in_im = im;
            #(STEP_NS / 2.0);
            $fwrite(sink, "%.9e %.9e\n", out_re, out_im);
            #(STEP_NS / 2.0);
            samples++;
        end
        $fclose(source);
        $fclose(sink);

        $display("model_play: %0d samples, %0d over the driver's table, %0d over the power stage's",
                 samples, chain.drv_core.over_range, chain.pa_core.over_range);
        $display("samples = %0d", samples);
        $display("over_range = %0d", chain.drv_core.over_range + chain.pa_core.over_range);
        $finish;
    end

endmodule
