// Wake-up sequencer

`timescale 1ns/1ps

module seq_wake (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic casc_en,
    output logic ready
);

    localparam int BIAS_CYCLES   = 2;
    localparam int SETTLE_CYCLES = 3;
    localparam int MAX_CYCLES    = (BIAS_CYCLES > SETTLE_CYCLES) ? BIAS_CYCLES : SETTLE_CYCLES;
    localparam int HOLD_BITS     = $clog2(MAX_CYCLES + 1);

    // Encode the outputs in the state
    // Bits 0 to 2 are bias_en, casc_en and ready, and bit 3 marks CLAMP, the
    // BIAS state on the way down. Every output is then a flip-flop.
    typedef enum logic [3:0] {
        OFF   = 4'b0000,
        BIAS  = 4'b0001,
        CASC  = 4'b0011,
        READY = 4'b0111,
        CLAMP = 4'b1001
    } state_t;

    state_t                state, state_next;
    logic [HOLD_BITS-1:0]  hold, hold_next;
    logic                  en_meta, en_hold, en_sync;
    logic                  awake, awake_n, clk_gated;

    // Open the clock and release the reset
    // Bit 0 is set in every state but OFF. awake follows that one flip-flop
    // and cannot glitch when the state changes. The gate that forms
    // rst_n & (en | state[0]) is a named kit cell because the SDC cuts the
    // loop at its A1 pin, and a name from synthesis could move to another cell.
    (* keep *)
    sg13g2_o21ai_1 awake_gate (
        .Y(awake_n),
        .A1(state[0]),
        .A2(en),
        .B1(rst_n)
    );

    (* keep *)
    sg13g2_inv_1 awake_driver (
        .Y(awake),
        .A(awake_n)
    );

    // Gate the clock with a kit cell
    // A latch-based gate would draw current from the clock in power-down.
    // A plain AND gate is safe here. When awake rises, every flip-flop except
    // en_meta already has its reset value at D, and whenever awake falls, the
    // reset it asserts clears any flip-flop that a shortened pulse disturbed.
    (* keep *)
    sg13g2_and2_1 clock_gate (
        .X(clk_gated),
        .A(clk),
        .B(awake)
    );

    // Synchronise en
    // Three flip-flops, so a runt first edge that disturbs en_meta still
    // leaves two full cycles to resolve before the state register.
    always_ff @(posedge clk_gated or negedge awake) begin
        if (!awake) begin
            en_meta <= 1'b0;
            en_hold <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_hold <= en_meta;
            en_sync <= en_hold;
        end
    end

    // Choose the next state
    always_comb begin
        state_next = state;
        hold_next  = '0;
        case (state)
            OFF: begin
                if (en_sync)
                    state_next = BIAS;
            end
            BIAS: begin
                if (!en_sync)
                    state_next = CLAMP;
                else if (hold == HOLD_BITS'(BIAS_CYCLES - 1))
                    state_next = CASC;
                else
                    hold_next = hold + 1'b1;
            end
            CASC: begin
                if (!en_sync)
                    state_next = CLAMP;
                else if (hold == HOLD_BITS'(SETTLE_CYCLES - 1))
                    state_next = READY;
                else
                    hold_next = hold + 1'b1;
            end
            READY: begin
                if (!en_sync)
                    state_next = CLAMP;
            end
            CLAMP: begin
                if (en_sync)
                    state_next = BIAS;
                else
                    state_next = OFF;
            end
            // Send an unused code to CLAMP. The cascodes are then clamped
            // first even after a power-up without rst_n.
            default: begin
                state_next = CLAMP;
            end
        endcase
    end

    // Register the state
    always_ff @(posedge clk_gated or negedge awake) begin
        if (!awake) begin
            state <= OFF;
            hold  <= '0;
        end else begin
            state <= state_next;
            hold  <= hold_next;
        end
    end

    // Drive the outputs
    assign bias_en = state[0];
    assign casc_en = state[1];
    assign ready   = state[2];

endmodule
