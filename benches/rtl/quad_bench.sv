// Quad bench logic: the detector comparator trims or the quadrature and duty loops, from reset
`timescale 1ps/1ps

// Every code change is printed with its time, because the bench reads the codes back from the
// ngspice log, and DONE asks ngspice to stop.
module quad_bench #(
    parameter MODE = 1,
    parameter [5:0] DET_TRIM = 6'd0,
    parameter [5:0] DET_TRIM_I = 6'd0,
    parameter [5:0] DET_TRIM_Q = 6'd0,
    parameter TURNS = 1
) (
    input  wire [7:0]  in,
    output wire [18:0] trim_pins,
    output wire [27:0] bank_pins,
    output wire [11:0] duty_pins,
    output wire        det_fast_pin,
    output wire        chop_pin,
    output wire        detclr_pin,
    output wire        done
);

    // The Icarus shim of d_cosim hangs on a port wider than 32 bits, so no port is wider.

    wire clock = in[0];
    wire [2:0] det = in[3:1];
    wire [3:0] tog = in[7:4];

    reg [1:0] divider = 2'd0;
    reg [3:0] reset_words = 4'd0;
    reg rst_n = 1'b0;
    reg start = 1'b0;
    reg started = 1'b0;
    wire word_clk = divider[1];

    always @(posedge clock) divider <= divider + 2'd1;

    // Reset for two words, then one start pulse. The loop selects the fast averagers from
    // reset and clears the toggles on the word after the start.
    always @(posedge word_clk) begin
        if (reset_words != 4'd2) reset_words <= reset_words + 4'd1;
        rst_n <= reset_words == 4'd2;
        start <= rst_n && !started;
        if (rst_n) started <= 1'b1;
    end

    wire busy, hold, detcal;
    wire [27:0] cal;
    wire [167:0] trim;
    wire [17:0] det_trim;
    wire [5:0] ctle_offset;
    wire acquired, det_fast, detclr, chop;
    wire [1:0] failure;
    wire [5:0] fine_i, fine_q, duty_i, duty_q;
    wire [7:0] coarse_i, coarse_q;

    trim_fsm trim_unit (
        .clk(word_clk), .rst_n(rst_n), .start_comparators(1'b0), .start_detector(MODE == 0 && start),
        .start_ctle(1'b0), .raw(28'd0), .det(det), .busy(busy), .hold(hold), .cal(cal), .trim(trim),
        .detcal(detcal), .det_trim(det_trim), .ctle_offset(ctle_offset)
    );

    quad_loop loop_unit (
        .clk(word_clk), .rst_n(rst_n), .start(MODE == 1 && start), .clki(clock), .tog(tog), .det(det),
        .acquired(acquired), .failure(failure), .det_fast(det_fast), .detclr(detclr), .chop(chop),
        .fine_i(fine_i), .fine_q(fine_q), .duty_i(duty_i), .duty_q(duty_q), .coarse_i(coarse_i),
        .coarse_q(coarse_q)
    );

    wire failed = MODE == 1 && failure != 2'd0;
    wire [17:0] trims_out = MODE == 0 ? det_trim : {DET_TRIM_Q, DET_TRIM_I, DET_TRIM};
    assign trim_pins = {MODE == 0 ? detcal : 1'b0, trims_out};
    assign bank_pins = {fine_i, fine_q, coarse_i, coarse_q};
    assign duty_pins = {duty_i, duty_q};
    assign det_fast_pin = MODE == 1 ? det_fast : 1'b0;
    assign chop_pin = MODE == 1 ? chop : 1'b0;
    assign detclr_pin = MODE == 1 ? detclr : 1'b0;

    // Log and stop request
    reg was_busy = 1'b0;
    reg trimmed = 1'b0;

    always @(posedge word_clk) begin
        was_busy <= busy;
        if (MODE == 0 && was_busy && !busy) begin
            trimmed <= 1'b1;
            $display("quad_bench trim done at %0t ps codes %0d %0d %0d", $time, det_trim[5:0], det_trim[11:6],
                     det_trim[17:12]);
        end
    end

    // Tracking turns and holds
    // A tracking decision steps each code on the word clock that ends it, so one word later the
    // codes are compared with their values after the previous decision, or with the means for the
    // first one. A step against a loop's last step is a turn.
    reg settled = 1'b0;
    reg decided = 1'b0;
    reg [17:0] codes_decided = 18'd0;
    reg [1:0] direction [3];
    reg [3:0] turns [3];
    reg [2:0] holds = 3'd0;
    reg [7:0] decisions = 8'd0;
    wire [17:0] codes_now = {duty_q, duty_i, fine_i};

    initial
        for (int n = 0; n < 3; n++) begin
            direction[n] = 2'd0;
            turns[n] = 4'd0;
        end

    function automatic [1:0] step_of(input [5:0] latest, input [5:0] earlier);
        step_of = latest > earlier ? 2'd1 : latest < earlier ? 2'd2 : 2'd0;
    endfunction

    reg was_acquired = 1'b0;

    always @(posedge word_clk) begin
        decided <= MODE == 1 && loop_unit.stepping;
        was_acquired <= acquired;
        if (acquired && !was_acquired) begin
            codes_decided <= codes_now;
            $display("quad_bench acquired at %0t ps", $time);
        end
        if (decided && !settled) begin
            reg all_turned;
            reg [1:0] step;
            all_turned = 1'b1;
            for (int n = 0; n < 3; n++) begin
                step = step_of(codes_now[6 * n +: 6], codes_decided[6 * n +: 6]);
                if (step != 2'd0) begin
                    if (direction[n] != 2'd0 && direction[n] != step) turns[n] = turns[n] + 4'd1;
                    direction[n] = step;
                end
                if (turns[n] < 4'(TURNS)) all_turned = 1'b0;
            end
            holds = codes_now == codes_decided ? holds + 3'd1 : 3'd0;
            decisions = decisions + 8'd1;
            codes_decided <= codes_now;
            if (all_turned || holds == 3'd4) begin
                settled <= 1'b1;
                $display("quad_bench settled at %0t ps decisions %0d reason %s", $time, decisions,
                         all_turned ? "turns" : "holds");
            end
        end
    end

    assign done = trimmed || settled || failed;

    always @(fine_i or coarse_i or coarse_q or duty_i or duty_q or chop or failure)
        $display("quad_bench codes at %0t ps fine %0d coarse_i %0d coarse_q %0d duty_i %0d duty_q %0d chop %0d failed %0d",
                 $time, fine_i, $countones(coarse_i), $countones(coarse_q), duty_i, duty_q, chop, failure);

    always @(posedge failed)
        $display("quad_bench status at %0t ps result %0d", $time, failure == 2'd1 ? 3 : failure == 2'd2 ? 6 : 7);
endmodule
