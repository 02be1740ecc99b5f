// Sequencer reset test

`timescale 1ns/1ps

module seq_reset;

    localparam real HALF_PERIOD = 6.25;
    localparam int  REGISTER_BITS = 9;

    // Leave every input unassigned, so it starts X
    logic clk, rst_n, en;
    wire  bias_en, casc_en, ready;

    int unknowns = 0;
    int samples  = 0;
    bit running = 0;

    seq_wake dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .bias_en(bias_en),
        .casc_en(casc_en),
        .ready(ready)
    );

    // Count the register bits that are X or Z
    // The names are the RTL's registers, which the synthesised netlist keeps
    // as wires on the flip-flop outputs.
    function automatic int unknown_registers();
        return $countbits(dut.state, 1'bx, 1'bz) + $countbits(dut.hold, 1'bx, 1'bz)
             + $countbits({dut.en_meta, dut.en_hold, dut.en_sync}, 1'bx, 1'bz);
    endfunction

    function automatic int unknown_outputs();
        return $countbits({bias_en, casc_en, ready}, 1'bx, 1'bz);
    endfunction

    // Check the outputs once
    task automatic sample(string moment);
        int count;
        count = unknown_outputs();
        samples += 1;
        unknowns += count;
        if (count > 0)
            $display("seq_reset: %0.3f ns: %0d unknown outputs %s (bias_en %b, casc_en %b, ready %b)",
                     $realtime, count, moment, bias_en, casc_en, ready);
    endtask

    // Toggle the clock once it starts
    always begin
        wait (running);
        #(HALF_PERIOD) clk = ~clk;
    end

    initial begin
        // Confirm that the flip-flops start unknown
        #2;
        $display("seq_reset: %0.3f ns: %0d of %0d register bits and %0d of 3 outputs unknown before reset",
                 $realtime, unknown_registers(), REGISTER_BITS, unknown_outputs());
        if (unknown_registers() != REGISTER_BITS || unknown_outputs() != 3)
            $fatal(1, "seq_reset: the registers do not all start unknown, so the test would prove nothing");

        // Assert reset with clk and en unknown
        #3 rst_n = 1'b0;
        #0.1 sample("just after rst_n falls, clk and en unknown");
        #1   sample("1 ns after rst_n falls");
        #9   sample("10 ns after rst_n falls");

        // Start the clock, en still unknown
        #5 clk = 1'b0;
        running = 1;
        #1;
        repeat (4) begin
            #(HALF_PERIOD) sample("in reset, clk running, en unknown");
        end

        // Drive en low
        en = 1'b0;
        repeat (4) begin
            #(HALF_PERIOD) sample("in reset, clk running, en low");
        end

        // Release reset between clock edges with en low
        #2 rst_n = 1'b1;
        #0.1 sample("just after rst_n rises");
        #1   sample("1 ns after rst_n rises");
        repeat (32) begin
            #(HALF_PERIOD) sample("after release, en low, clk running");
        end

        $display("seq_reset: %0d of %0d register bits unknown at the end", unknown_registers(), REGISTER_BITS);
        $display("seq_reset: result %0d unknown outputs in %0d samples of 3", unknowns, samples);
        $finish;
    end

endmodule
