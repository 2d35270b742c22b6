// Quad bench logic: the detector comparator trim or the quadrature loop, from reset
`timescale 1ps/1ps

// One 2 GHz clock and the detector decision come in; the word clock is that clock divided by
// four, as in the logic's own capture. MODE 0 runs the detector comparator trim of trim_fsm,
// MODE 1 the quadrature loop with the trim code given. Every code change is printed with its
// time, so the bench reads the codes back from the ngspice log. DONE asks ngspice to stop:
// when the trim has finished, when the loop has failed, or at the first decision after its
// tracking has turned back TURNS times, so that the last interval is one of the loop's own
// dither around the null.
module quad_bench #(
    parameter MODE = 1,
    parameter [5:0] DET_TRIM = 6'd0,
    parameter TURNS = 1
) (
    input  wire [1:0]  in,
    output wire [6:0]  trim_pins,
    output wire [27:0] bank_pins,
    output wire        det_fast_pin,
    output wire        done
);

    // The Icarus shim of d_cosim hangs on a port wider than 32 bits, so no port is wider.

    wire clock = in[0];
    wire det = in[1];

    reg [1:0] divider = 2'd0;
    reg [3:0] reset_words = 4'd0;
    reg rst_n = 1'b0;
    reg start = 1'b0;
    reg started = 1'b0;
    wire word_clk = divider[1];

    always @(posedge clock) divider <= divider + 2'd1;

    // Reset for two words, then one start pulse. The loop selects the fast averager from reset, and
    // the first decision falls four words after the start.
    always @(posedge word_clk) begin
        if (reset_words != 4'd2) reset_words <= reset_words + 4'd1;
        rst_n <= reset_words == 4'd2;
        start <= rst_n && !started;
        if (rst_n) started <= 1'b1;
    end

    wire busy, hold, detcal;
    wire [27:0] cal;
    wire [167:0] trim;
    wire [5:0] det_trim, ctle_offset;
    wire acquired, failed, det_fast;
    wire [5:0] fine_i, fine_q;
    wire [7:0] coarse_i, coarse_q;

    trim_fsm trim_unit (
        .clk(word_clk), .rst_n(rst_n), .start_comparators(1'b0), .start_detector(MODE == 0 && start),
        .start_ctle(1'b0), .raw(28'd0), .det(det), .busy(busy), .hold(hold), .cal(cal), .trim(trim),
        .detcal(detcal), .det_trim(det_trim), .ctle_offset(ctle_offset)
    );

    quad_loop loop_unit (
        .clk(word_clk), .rst_n(rst_n), .start(MODE == 1 && start), .det(det), .acquired(acquired),
        .failed(failed), .det_fast(det_fast), .fine_i(fine_i), .fine_q(fine_q), .coarse_i(coarse_i), .coarse_q(coarse_q)
    );

    wire [5:0] trim_out = MODE == 0 ? det_trim : DET_TRIM;
    assign trim_pins = {MODE == 0 ? detcal : 1'b0, trim_out};
    assign bank_pins = {fine_i, fine_q, coarse_i, coarse_q};
    assign det_fast_pin = MODE == 1 ? det_fast : 1'b0;

    // log and stop request for the bench
    reg was_busy = 1'b0;
    reg trimmed = 1'b0;

    always @(posedge word_clk) begin
        was_busy <= busy;
        if (MODE == 0 && was_busy && !busy) begin
            trimmed <= 1'b1;
            $display("quad_bench trim done at %0t ps code %0d", $time, det_trim);
        end
    end

    // Tracking turns
    // Decisions fall every four words from acquisition. One word after each, F is compared with
    // its value after the previous one, and a step against the last step is a turn.
    reg settled = 1'b0;
    reg [7:0] track_words = 8'd0;
    reg [5:0] fine_decided = 6'd0;
    reg [1:0] direction = 2'd0;
    reg [3:0] turns = 4'd0;
    wire [1:0] step = fine_i > fine_decided ? 2'd1 : fine_i < fine_decided ? 2'd2 : 2'd0;

    always @(posedge word_clk) begin
        if (MODE == 1 && acquired && !settled) begin
            track_words <= track_words + 8'd1;
            if (track_words[1:0] == 2'd0) begin
                fine_decided <= fine_i;
                if (track_words != 8'd0 && step != 2'd0) begin
                    direction <= step;
                    if (direction != 2'd0 && direction != step) turns <= turns + 4'd1;
                end
            end
            if (track_words[1:0] == 2'd3 && turns >= 4'(TURNS)) begin
                settled <= 1'b1;
                $display("quad_bench settled at %0t ps", $time);
            end
        end
    end

    assign done = trimmed || settled || (MODE == 1 && failed === 1'b1);

    always @(fine_i or coarse_i or coarse_q or failed)
        $display("quad_bench codes at %0t ps fine %0d coarse_i %0d coarse_q %0d failed %0d",
                 $time, fine_i, $countones(coarse_i), $countones(coarse_q), failed);
endmodule
