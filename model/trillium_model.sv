// trillium-drive chain model

`timescale 1ns/1ps

module trillium_model #(
    parameter TABLES    = "model/tables/tt",
    // func bench at ss_hot, the slowest wake-up: 31.27 ns from casc_en (make signoff at commit c70ddbd)
    parameter real   SETTLE_NS = 31.3
) (
    input  logic bias_en,
    input  logic casc_en,
    input  real  in_re,
    input  real  in_im,
    output real  out_re,
    output real  out_im
);

    real gate_re, gate_im, mid_re, mid_im, stage_re, stage_im;
    real drain_re, drain_im, load_re, load_im;

    // Signal path
    linear_gain #(.FOLDER(TABLES), .TABLE("match_in.gain")) match_in (
        .in_re(in_re), .in_im(in_im), .out_re(gate_re), .out_im(gate_im));

    am_stage #(.FOLDER(TABLES), .TABLE("drv_core.table")) drv_core (
        .in_re(gate_re), .in_im(gate_im), .out_re(mid_re), .out_im(mid_im));

    linear_gain #(.FOLDER(TABLES), .TABLE("tank_mid.gain")) tank_mid (
        .in_re(mid_re), .in_im(mid_im), .out_re(stage_re), .out_im(stage_im));

    am_stage #(.FOLDER(TABLES), .TABLE("pa_core.table")) pa_core (
        .in_re(stage_re), .in_im(stage_im), .out_re(drain_re), .out_im(drain_im));

    linear_gain #(.FOLDER(TABLES), .TABLE("xfmr_out.gain")) xfmr_out (
        .in_re(drain_re), .in_im(drain_im), .out_re(load_re), .out_im(load_im));

    // Wake-up
    wake_gate #(.SETTLE_NS(SETTLE_NS)) wake (
        .bias_en(bias_en), .casc_en(casc_en),
        .in_re(load_re), .in_im(load_im), .out_re(out_re), .out_im(out_im));

endmodule
