// Lane logic: capture and equalizer data path with the training sequencer, the
// comparator and CTLE trims, the quadrature and duty loops and the register block. Every
// flop here runs on the quadrature buffers' clocks, which keep running under
// HOLD, so training and its time-outs go on while the T/H switches are parked.
module thalweg_logic (
    input  logic [3:0]   ck,
    input  logic         rst_n,
    input  logic [27:0]  comp,
    input  logic [2:0]   det,
    input  logic [3:0]   tog,

    output logic         hold,
    output logic [27:0]  cal,
    output logic [167:0] trim,
    output logic         detcal,
    output logic [17:0]  det_trim,
    output logic [5:0]   ctle_offset,
    output logic         boost,
    output logic [5:0]   fine_i,
    output logic [5:0]   fine_q,
    output logic [7:0]   coarse_i,
    output logic [7:0]   coarse_q,
    output logic [5:0]   duty_i,
    output logic [5:0]   duty_q,
    output logic         det_fast,
    output logic         detclr,
    output logic         chop,
    output logic         partner_idle_req,
    output logic         partner_prbs_req,

    input  logic [7:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_write,
    output logic [31:0]  reg_rdata,
    output logic [7:0]   status,

    output logic         word_clk,
    output logic [47:0]  codes,
    output logic         codes_valid,
    output logic [15:0]  decisions,
    output logic         decisions_valid,
    output logic [15:0]  prbs_word,
    output logic         prbs_locked,
    output logic         prbs_lock_lost,
    output logic         prbs_pass,
    output logic [31:0]  prbs_bits,
    output logic [31:0]  prbs_errors
);

    `include "presets.svh"

    // Word-clock reset
    // The word clock stays low until the data path leaves reset, so this
    // synchronizer releases two word clocks after that.
    logic [1:0] reset_pipe;
    logic       word_rst_n;

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign word_rst_n = reset_pipe[1];

    // Comparator bits and DET into the word domain
    // Each DET bit comes from a comparator on its own clock, so it gets two flops.
    logic [27:0] raw, raw_word;
    logic [2:0]  det_first, det_word;

    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            raw_word  <= '0;
            det_first <= '0;
            det_word  <= '0;
        end else begin
            raw_word  <= raw;
            det_first <= det;
            det_word  <= det_first;
        end
    end

    // Registers
    logic              mode, taps_override, override_three_taps, prbs_gen_enable, retrain;
    logic signed [5:0] override_pre, override_main, override_post;
    logic signed [7:0] override_h1;
    logic [3:0]        step, result;
    logic [31:0]       check_bits, check_errors, train_words;
    logic              three_taps;
    logic signed [5:0] pre, main, post;
    logic signed [7:0] h1;

    regs registers (
        .clk                (word_clk),
        .rst_n              (word_rst_n),
        .address            (reg_addr),
        .write_data         (reg_wdata),
        .write_enable       (reg_write),
        .read_data          (reg_rdata),
        .mode               (mode),
        .taps_override      (taps_override),
        .override_three_taps(override_three_taps),
        .prbs_gen_enable    (prbs_gen_enable),
        .retrain            (retrain),
        .override_pre       (override_pre),
        .override_main      (override_main),
        .override_post      (override_post),
        .override_h1        (override_h1),
        .step               (step),
        .result             (result),
        .boost              (boost),
        .trim               (trim),
        .det_trim           (det_trim),
        .ctle_offset        (ctle_offset),
        .fine               (fine_i),
        .coarse_i           (coarse_i),
        .coarse_q           (coarse_q),
        .duty_i             (duty_i),
        .duty_q             (duty_q),
        .check_bits         (check_bits),
        .check_errors       (check_errors),
        .train_words        (train_words),
        .pre                (pre),
        .main               (main),
        .post               (post),
        .h1                 (h1),
        .three_taps         (three_taps)
    );

    assign status = {result, step};

    // Sequencer
    logic start_comparators, start_detector, start_ctle, start_quad;
    logic       trim_busy, quad_acquired;
    logic [1:0] quad_failure;
    logic applied_mode, prbs_check_enable;

    train_seq sequencer (
        .clk              (word_clk),
        .rst_n            (word_rst_n),
        .mode             (mode),
        .retrain          (retrain),
        .trim_busy        (trim_busy),
        .quad_acquired    (quad_acquired),
        .quad_failure     (quad_failure),
        .codes            (codes),
        .codes_valid      (codes_valid),
        .prbs_locked      (prbs_locked),
        .prbs_lock_lost   (prbs_lock_lost),
        .prbs_pass        (prbs_pass),
        .prbs_bits        (prbs_bits),
        .prbs_errors      (prbs_errors),
        .start_comparators(start_comparators),
        .start_detector   (start_detector),
        .start_ctle       (start_ctle),
        .start_quad       (start_quad),
        .applied_mode     (applied_mode),
        .partner_idle_req (partner_idle_req),
        .partner_prbs_req (partner_prbs_req),
        .prbs_check_enable(prbs_check_enable),
        .step             (step),
        .result           (result),
        .check_bits       (check_bits),
        .check_errors     (check_errors),
        .train_words      (train_words)
    );

    // Mode 0 is long: high boost and three FFE taps
    assign boost = !applied_mode;

    trim_fsm trimmer (
        .clk              (word_clk),
        .rst_n            (word_rst_n),
        .start_comparators(start_comparators),
        .start_detector   (start_detector),
        .start_ctle       (start_ctle),
        .raw              (raw_word),
        .det              (det_word),
        .busy             (trim_busy),
        .hold             (hold),
        .cal              (cal),
        .trim             (trim),
        .detcal           (detcal),
        .det_trim         (det_trim),
        .ctle_offset      (ctle_offset)
    );

    quad_loop quadrature (
        .clk     (word_clk),
        .rst_n   (word_rst_n),
        .start   (start_quad),
        .clki    (ck[0]),
        .tog     (tog),
        .det     (det_word),
        .acquired(quad_acquired),
        .failure (quad_failure),
        .det_fast(det_fast),
        .detclr  (detclr),
        .chop    (chop),
        .fine_i  (fine_i),
        .fine_q  (fine_q),
        .duty_i  (duty_i),
        .duty_q  (duty_q),
        .coarse_i(coarse_i),
        .coarse_q(coarse_q)
    );

    // Equalizer taps
    always_comb begin
        if (taps_override) begin
            three_taps = override_three_taps;
            pre        = override_pre;
            main       = override_main;
            post       = override_post;
            h1         = override_h1;
        end else if (applied_mode) begin
            three_taps = 1'b0;
            pre        = PRESET_SHORT_PRE;
            main       = PRESET_SHORT_MAIN;
            post       = PRESET_SHORT_POST;
            h1         = PRESET_SHORT_H1;
        end else begin
            three_taps = 1'b1;
            pre        = PRESET_LONG_PRE;
            main       = PRESET_LONG_MAIN;
            post       = PRESET_LONG_POST;
            h1         = PRESET_LONG_H1;
        end
    end

    rx_datapath datapath (
        .rst_n            (rst_n),
        .ck               (ck),
        .comp             (comp),
        .use_preset       (1'b0),
        .three_taps       (three_taps),
        .pre              (pre),
        .main             (main),
        .post             (post),
        .h1               (h1),
        .prbs_gen_enable  (prbs_gen_enable),
        .prbs_check_enable(prbs_check_enable),
        .word_clk         (word_clk),
        .codes            (codes),
        .codes_valid      (codes_valid),
        .decisions        (decisions),
        .decisions_valid  (decisions_valid),
        .prbs_word        (prbs_word),
        .prbs_locked      (prbs_locked),
        .prbs_lock_lost   (prbs_lock_lost),
        .prbs_pass        (prbs_pass),
        .prbs_bits        (prbs_bits),
        .prbs_errors      (prbs_errors),
        .raw              (raw)
    );

endmodule
