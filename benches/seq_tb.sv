// Sequencer bench around the chain model

`timescale 1ns/1ps

// Name the model's tables with a macro
// Icarus cannot pass a string parameter on to the model's TABLES.
`ifndef MODEL_TABLES
`define MODEL_TABLES "model/tables/tt"
`endif

module seq_tb;

    // Sequence in clock edges
    localparam int SYNC_STAGES = 3;
    localparam int BIAS_EDGES  = SYNC_STAGES + 1;
    localparam int CASC_EDGES  = 2;
    localparam int READY_EDGES = 3;
    localparam int DOWN_EDGES  = SYNC_STAGES + 1;
    localparam int CLAMP_EDGES = 1;

    localparam real HALF_PERIOD = 6.25;

    // Drive the func bench's tone, -30 dBm available from 100 ohm
    localparam real SOURCE_V = 0.02828;

    // Settling record from casc_en, 0.1 ns steps over 400 ns
    localparam real WINDOW_DB    = 0.5;
    localparam real STEP_NS      = 0.1;
    localparam int  RECORD_STEPS = 4000;
    localparam int  FINAL_STEPS  = 100;
    localparam int  QUIET_STEPS  = 500;

    typedef enum {OFF, BIAS, CASC, READY, CLAMP} level_t;
    typedef enum {REFERENCE, RULE, UNKNOWN} kind_t;

    logic clk = 1'b0, en = 1'b0, rst_n;
    wire  bias_en, casc_en, ready;
    real  source = SOURCE_V, quiet = 0.0, out_re, out_im;

    int    failures = 0, cases = 0, edges = 0;
    string case_name = "power-up";
    bit    [2:0] reported;

    seq_wake dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .bias_en(bias_en),
        .casc_en(casc_en),
        .ready(ready)
    );

    trillium_model #(.TABLES(`MODEL_TABLES)) chain (
        .bias_en(bias_en),
        .casc_en(casc_en),
        .in_re(source),
        .in_im(quiet),
        .out_re(out_re),
        .out_im(out_im)
    );

    always #(HALF_PERIOD) clk = ~clk;
    always @(posedge clk) edges++;

    // Reference sequencer
    // It counts the specification's edges on the free-running clock. The bench
    // changes en and releases rst_n only while clk is low, so the gated clock
    // gives the design exactly the same edges.
    level_t                 expected = OFF;
    int                     expected_count = 0;
    logic [SYNC_STAGES-1:0] expected_sync = '0;
    wire                    expected_awake = rst_n && (en || expected != OFF);
    wire                    expected_bias  = expected != OFF;
    wire                    expected_casc  = expected == CASC || expected == READY;
    wire                    expected_ready = expected == READY;

    always @(posedge clk or negedge expected_awake) begin
        if (!expected_awake) begin
            expected       <= OFF;
            expected_count <= 0;
            expected_sync  <= '0;
        end else begin
            expected_sync <= {expected_sync[SYNC_STAGES-2:0], en};
            if (!expected_sync[SYNC_STAGES-1]) begin
                expected <= (expected == OFF || expected == CLAMP) ? OFF : CLAMP;
            end else begin
                case (expected)
                    OFF, CLAMP: begin
                        expected       <= BIAS;
                        expected_count <= 1;
                    end
                    BIAS: begin
                        expected       <= (expected_count == CASC_EDGES) ? CASC : BIAS;
                        expected_count <= (expected_count == CASC_EDGES) ? 1 : expected_count + 1;
                    end
                    CASC: begin
                        expected       <= (expected_count == READY_EDGES) ? READY : CASC;
                        expected_count <= expected_count + 1;
                    end
                    READY: expected <= READY;
                endcase
            end
        end
    end

    // Report failures
    // Only the first of each kind in a case is counted, because one slip
    // repeats at every later sample of the case.
    task automatic fail(string message);
        failures++;
        $display("seq_tb: %0.3f ns: %s: %s", $realtime, case_name, message);
    endtask

    task automatic fail_once(kind_t kind, string message);
        if (!reported[kind]) begin
            reported[kind] = 1;
            fail(message);
        end
    endtask

    task automatic start_case(string name);
        case_name = name;
        cases++;
        reported = '0;
    endtask

    // Check the rules that hold at every moment
    task automatic check_rules();
        // Count the unknown bits, because Icarus gives $isunknown of a
        // concatenation as 1 whatever its value.
        if ($countbits({bias_en, casc_en, ready}, 1'bx, 1'bz) != 0) begin
            fail_once(UNKNOWN, $sformatf("an output is unknown (bias_en %b, casc_en %b, ready %b)",
                                         bias_en, casc_en, ready));
        end else begin
            if (casc_en && !bias_en)
                fail_once(RULE, "casc_en is high without bias_en");
            if (ready && !casc_en)
                fail_once(RULE, "ready is high without casc_en");
            if (!rst_n && (bias_en || casc_en || ready))
                fail_once(RULE, "an output is high while rst_n is low");
        end
    endtask

    task automatic compare();
        check_rules();
        if ({bias_en, casc_en, ready} !== {expected_bias, expected_casc, expected_ready})
            fail_once(REFERENCE, $sformatf("bias_en, casc_en, ready are %b%b%b, the reference gives %b%b%b (%s)",
                                           bias_en, casc_en, ready, expected_bias, expected_casc,
                                           expected_ready, expected.name()));
    endtask

    // Compare 2 ns after every clock edge and after every output change
    always @(clk) #2 compare();
    always @(bias_en or casc_en or ready) #0.001 check_rules();

    // Record the output edges
    int  bias_up_edge, casc_up_edge, ready_up_edge, bias_down_edge, casc_down_edge, ready_down_edge;
    real bias_up_time, casc_up_time, ready_up_time, bias_down_time, casc_down_time, ready_down_time;

    always @(posedge bias_en) begin bias_up_edge = edges; bias_up_time = $realtime; end
    always @(posedge casc_en) begin casc_up_edge = edges; casc_up_time = $realtime; end
    always @(posedge ready)   begin ready_up_edge = edges; ready_up_time = $realtime; end
    always @(negedge bias_en) begin bias_down_edge = edges; bias_down_time = $realtime; end
    always @(negedge casc_en) begin casc_down_edge = edges; casc_down_time = $realtime; end
    always @(negedge ready)   begin ready_down_edge = edges; ready_down_time = $realtime; end

    task automatic clear_edges();
        bias_up_edge    = -1;
        casc_up_edge    = -1;
        ready_up_edge   = -1;
        bias_down_edge  = -1;
        casc_down_edge  = -1;
        ready_down_edge = -1;
    endtask

    // Record the model output after casc_en rises
    real magnitude[RECORD_STEPS];
    real record_start;
    bit  record_armed = 0, record_done = 0;

    always @(posedge casc_en) begin
        if (record_armed) begin
            record_armed = 0;
            record_start = $realtime;
            for (int step = 0; step < RECORD_STEPS; step++) begin
                magnitude[step] = $sqrt(out_re * out_re + out_im * out_im);
                #(STEP_NS);
            end
            record_done = 1;
        end
    end

    // Step through whole cycles, ending just after a falling clock edge
    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    // Check where a case ended
    task automatic expect_level(level_t level);
        logic [2:0] want;
        want = {level != OFF, level == CASC || level == READY, level == READY};
        #2;
        if ({bias_en, casc_en, ready} !== want)
            fail($sformatf("ended with bias_en, casc_en, ready %b%b%b instead of %s (%b)",
                           bias_en, casc_en, ready, level.name(), want));
        if (expected != level)
            fail($sformatf("the reference ended in %s instead of %s", expected.name(), level.name()));
    endtask

    // Check an edge count of the clean sequence
    task automatic expect_edges(string what, int seen, int from, int want);
        if (seen < 0 || from < 0)
            fail($sformatf("%s did not happen", what));
        else if (seen - from != want)
            fail($sformatf("%s took %0d cycles instead of %0d", what, seen - from, want));
    endtask

    task automatic expect_before(string first, real first_time, string second, real second_time);
        if (!(first_time < second_time))
            fail($sformatf("%s at %0.3f ns is not before %s at %0.3f ns", first, first_time, second, second_time));
    endtask

    // Judge the settling against ready
    task automatic check_settling();
        real final_level, level_db, settled_time;
        int  last = -1;

        final_level = 0.0;
        for (int step = RECORD_STEPS - FINAL_STEPS; step < RECORD_STEPS; step++)
            final_level += magnitude[step] / FINAL_STEPS;
        if (!(final_level > 0.0)) begin
            fail($sformatf("the model output stays at %g V after casc_en, so its settling cannot be judged",
                           final_level));
            return;
        end

        // Find the last sample outside the window
        for (int step = 0; step < RECORD_STEPS; step++) begin
            level_db = (magnitude[step] > 0.0) ? 20.0 * $log10(magnitude[step] / final_level) : -1.0e3;
            if (level_db > WINDOW_DB || level_db < -WINDOW_DB)
                last = step;
        end
        if (last >= RECORD_STEPS - QUIET_STEPS) begin
            fail($sformatf("the model output is still outside %g dB of %g V within the last %g ns of the record",
                           WINDOW_DB, final_level, QUIET_STEPS * STEP_NS));
            return;
        end

        settled_time = record_start + (last + 1) * STEP_NS;
        $display("seq_tb: settling: output within %g dB of %g V at %0.3f ns after casc_en, ready at %0.3f ns, margin %0.3f ns",
                 WINDOW_DB, final_level, settled_time - record_start, ready_up_time - record_start,
                 ready_up_time - settled_time);
        if (ready_up_time < settled_time)
            fail($sformatf("ready rose at %0.3f ns, %0.3f ns before the output settled within %g dB",
                           ready_up_time, settled_time - ready_up_time, WINDOW_DB));
    endtask

    // Clean wake-up and power-down with exact cycle counts
    task automatic clean_sequence();
        int  en_edge;
        real en_time;

        start_case("clean wake-up");
        clear_edges();
        record_armed = 1;
        record_done  = 0;
        en = 1'b1;
        en_edge = edges;
        en_time = $realtime;
        cycles(48);
        expect_edges("en to bias_en", bias_up_edge, en_edge, BIAS_EDGES);
        expect_edges("bias_en to casc_en", casc_up_edge, bias_up_edge, CASC_EDGES);
        expect_edges("casc_en to ready", ready_up_edge, casc_up_edge, READY_EDGES);
        if (bias_up_edge >= 0 && casc_up_edge >= 0 && ready_up_edge >= 0) begin
            expect_before("en", en_time, "bias_en", bias_up_time);
            expect_before("bias_en", bias_up_time, "casc_en", casc_up_time);
            expect_before("casc_en", casc_up_time, "ready", ready_up_time);
        end
        expect_level(READY);
        if (record_done)
            check_settling();
        else
            fail("casc_en never rose, so the settling was not recorded");

        start_case("clean power-down");
        clear_edges();
        @(negedge clk);
        en = 1'b0;
        en_edge = edges;
        cycles(16);
        expect_edges("en to casc_en falling", casc_down_edge, en_edge, DOWN_EDGES);
        expect_edges("casc_en to bias_en falling", bias_down_edge, casc_down_edge, CLAMP_EDGES);
        if (ready_down_edge < 0)
            fail("ready did not fall");
        if (casc_down_edge >= 0 && bias_down_edge >= 0)
            expect_before("casc_en falling", casc_down_time, "bias_en falling", bias_down_time);
        if (casc_down_edge >= 0 && ready_down_edge >= 0 && ready_down_time > casc_down_time)
            fail($sformatf("ready fell at %0.3f ns, after casc_en at %0.3f ns", ready_down_time, casc_down_time));
        expect_level(OFF);
    endtask

    // Toggle en in every state and hold count
    task automatic toggle_cases();
        int lows[8] = '{1, 2, 3, 4, 5, 6, 7, 12};
        foreach (lows[index]) begin
            for (int high = 1; high <= 12; high++) begin
                start_case($sformatf("en high %0d cycles, low %0d, high again", high, lows[index]));
                @(negedge clk) en = 1'b1;
                cycles(high);
                en = 1'b0;
                cycles(lows[index]);
                en = 1'b1;
                cycles(16);
                expect_level(READY);
                @(negedge clk) en = 1'b0;
                cycles(12);
                expect_level(OFF);
            end
        end
    endtask

    // Assert rst_n in every state
    task automatic reset_case(bit from_ready, int wait_cycles, bit clock_high, bit en_at_release);
        string en_step, clock_level;
        en_step     = from_ready ? "falls from READY" : "rises";
        clock_level = clock_high ? "high" : "low";
        start_case($sformatf("rst_n %0d cycles after en %s, clk %s, en %b at release", wait_cycles,
                             en_step, clock_level, en_at_release));
        @(negedge clk) en = 1'b1;
        if (from_ready) begin
            cycles(16);
            en = 1'b0;
        end
        cycles(wait_cycles);

        // Assert between clock edges
        if (clock_high)
            @(posedge clk);
        #3 rst_n = 1'b0;
        #0.5;
        if (bias_en !== 1'b0 || casc_en !== 1'b0 || ready !== 1'b0)
            fail($sformatf("bias_en, casc_en, ready are %b%b%b 0.5 ns after rst_n fell", bias_en, casc_en, ready));
        cycles(3);
        en = en_at_release;
        #1 rst_n = 1'b1;

        cycles(16);
        expect_level(en_at_release ? READY : OFF);
        @(negedge clk) en = 1'b0;
        cycles(12);
        expect_level(OFF);
    endtask

    task automatic reset_cases();
        for (int wait_cycles = 0; wait_cycles <= 14; wait_cycles++)
            for (int variant = 0; variant < 4; variant++)
                reset_case(0, wait_cycles, variant[1], variant[0]);
        for (int wait_cycles = 0; wait_cycles <= 8; wait_cycles++)
            for (int variant = 0; variant < 4; variant++)
                reset_case(1, wait_cycles, variant[1], variant[0]);
    endtask

    initial begin
        bit logic_cases;
        logic_cases = !$test$plusargs("settling_only");
        if (logic_cases)
            $display("seq_tb: model tables %s, every case", `MODEL_TABLES);
        else
            $display("seq_tb: model tables %s, clean sequence only", `MODEL_TABLES);

        // Start in reset and release it with en low
        // rst_n starts X and falls at 1 ns, so the reset has an edge to act on.
        #1 rst_n = 1'b0;
        cycles(4);
        #1 rst_n = 1'b1;
        cycles(4);
        expect_level(OFF);

        clean_sequence();
        if (logic_cases) begin
            toggle_cases();
            reset_cases();
        end

        $display("seq_tb: result %0d failures in %0d cases", failures, cases);
        $finish;
    end

endmodule
