// Logic data path of one lane: comparator capture, deserializer, FFE and DFE, and
// the PRBS7 checker on the decisions. With use_preset asserted the equalizer runs
// the long-mode presets below, otherwise the tap ports.
module rx_datapath (
    input  logic              rst_n,
    input  logic [3:0]        ck,
    input  logic [27:0]       comp,
    input  logic              use_preset,
    input  logic              three_taps,
    input  logic signed [5:0] pre,
    input  logic signed [5:0] main,
    input  logic signed [5:0] post,
    input  logic signed [7:0] h1,
    input  logic              prbs_gen_enable,
    input  logic              prbs_check_enable,
    output logic              word_clk,
    output logic [47:0]       codes,
    output logic              codes_valid,
    output logic [15:0]       decisions,
    output logic              decisions_valid,
    output logic [15:0]       prbs_word,
    output logic              prbs_locked,
    output logic              prbs_lock_lost,
    output logic              prbs_pass,
    output logic [31:0]       prbs_bits,
    output logic [31:0]       prbs_errors,
    output logic [27:0]       raw
);

    // Long-mode presets, written by the model
    // The file holds both modes' presets and this module uses only the long ones.
    /* verilator lint_off UNUSEDPARAM */
    `include "presets.svh"
    /* verilator lint_on UNUSEDPARAM */

    logic              sym_clk, sym_rst_n;
    logic [1:0]        word_phase;
    logic [11:0]       group;
    logic              group_valid;
    logic              taps_three;
    logic signed [5:0] taps_pre, taps_main, taps_post;
    logic signed [7:0] taps_h1;

    capture capture (
        .rst_n      (rst_n),
        .ck         (ck),
        .comp       (comp),
        .sym_clk    (sym_clk),
        .sym_rst_n  (sym_rst_n),
        .word_clk   (word_clk),
        .word_phase (word_phase),
        .group      (group),
        .group_valid(group_valid),
        .raw        (raw)
    );

    deserializer deserializer (
        .sym_clk    (sym_clk),
        .sym_rst_n  (sym_rst_n),
        .word_clk   (word_clk),
        .word_phase (word_phase),
        .group      (group),
        .group_valid(group_valid),
        .word       (codes),
        .word_valid (codes_valid)
    );

    // Tap selection
    assign taps_three = use_preset ? 1'b1      : three_taps;
    assign taps_pre   = use_preset ? PRESET_LONG_PRE  : pre;
    assign taps_main  = use_preset ? PRESET_LONG_MAIN : main;
    assign taps_post  = use_preset ? PRESET_LONG_POST : post;
    assign taps_h1    = use_preset ? PRESET_LONG_H1   : h1;

    // The word-clock flops take sym_rst_n. It is released on a symbol clock edge
    // while word_clk is low, two symbol clocks before word_clk first rises.
    equalizer equalizer (
        .word_clk       (word_clk),
        .rst_n          (sym_rst_n),
        .word           (codes),
        .word_valid     (codes_valid),
        .three_taps     (taps_three),
        .pre            (taps_pre),
        .main           (taps_main),
        .post           (taps_post),
        .h1             (taps_h1),
        .decisions      (decisions),
        .decisions_valid(decisions_valid)
    );

    prbs prbs (
        .clk         (word_clk),
        .rst_n       (sym_rst_n),
        .gen_enable  (prbs_gen_enable),
        .gen_word    (prbs_word),
        .check_enable(prbs_check_enable),
        .check_word  (decisions),
        .check_valid (decisions_valid),
        .locked      (prbs_locked),
        .lock_lost   (prbs_lock_lost),
        .pass        (prbs_pass),
        .bit_count   (prbs_bits),
        .error_count (prbs_errors)
    );

endmodule
