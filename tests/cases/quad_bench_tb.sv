// quad_bench stop request and pin order, on Icarus alone
`timescale 1ps/1ps

module quad_bench_tb;

    reg clock = 1'b0;
    always #250 clock = !clock;

    // Detector pairs with a null for each chop state; a pair asks for a higher code below its null
    // and CHOP inverts what it says
    function automatic [2:0] detectors(input [17:0] codes, input chop, input integer fine_0, input integer fine_1,
                                       input integer duty_0, input integer duty_1);
        detectors[0] = chop ^ (codes[5:0] < (chop ? fine_1 : fine_0));
        detectors[1] = chop ^ (codes[11:6] < (chop ? duty_1 : duty_0));
        detectors[2] = chop ^ (codes[17:12] < (chop ? duty_1 : duty_0));
    endfunction

    // Loop whose nulls sit at one code for both chop states: F ends at 29 and the duty codes at 19,
    // and every loop turns back on the fourth tracking decision
    wire [2:0] det_turn;
    wire [18:0] trim_turn;
    wire [27:0] bank_turn;
    wire [11:0] duty_turn;
    wire chop_turn, detclr_turn, done_turn;
    quad_bench #(.MODE(1), .DET_TRIM(6'd37), .DET_TRIM_I(6'd5), .DET_TRIM_Q(6'd40), .TURNS(1)) turn (
        .in({4'b0000, det_turn, clock}), .trim_pins(trim_turn), .bank_pins(bank_turn), .duty_pins(duty_turn),
        .det_fast_pin(), .chop_pin(chop_turn), .detclr_pin(detclr_turn), .done(done_turn));
    assign det_turn = detectors({turn.duty_q, turn.duty_i, turn.fine_i}, turn.chop, 30, 30, 20, 20);

    // Loop with a dead band: its codes hold at the means and it stops after four decisions
    wire [2:0] det_hold;
    wire done_hold;
    quad_bench #(.MODE(1)) hold (
        .in({4'b1111, det_hold, clock}), .trim_pins(), .bank_pins(), .duty_pins(), .det_fast_pin(), .chop_pin(),
        .detclr_pin(), .done(done_hold));
    assign det_hold = detectors({hold.duty_q, hold.duty_i, hold.fine_i}, hold.chop, 25, 35, 10, 14);

    // Loop that runs out of coarse cells: the fine pair always asks for less
    wire [2:0] det_fail;
    wire [27:0] bank_fail;
    wire done_fail;
    quad_bench #(.MODE(1)) fail (
        .in({4'b0000, det_fail, clock}), .trim_pins(), .bank_pins(bank_fail), .duty_pins(), .det_fast_pin(),
        .chop_pin(), .detclr_pin(), .done(done_fail));
    assign det_fail = detectors({fail.duty_q, fail.duty_i, fail.fine_i}, fail.chop, 0, 0, 20, 20);

    // Toggle of Q released out of step
    wire [2:0] det_apart;
    wire done_apart;
    quad_bench #(.MODE(1)) apart (
        .in({4'b0010, det_apart, clock}), .trim_pins(), .bank_pins(), .duty_pins(), .det_fast_pin(), .chop_pin(),
        .detclr_pin(), .done(done_apart));
    assign det_apart = detectors({apart.duty_q, apart.duty_i, apart.fine_i}, apart.chop, 30, 30, 20, 20);

    // Detector trims
    wire [18:0] trim_trim;
    wire done_trim;
    quad_bench #(.MODE(0)) trim (
        .in({4'b0000, 3'b111, clock}), .trim_pins(trim_trim), .bank_pins(), .duty_pins(), .det_fast_pin(), .chop_pin(),
        .detclr_pin(), .done(done_trim));

    integer errors = 0;
    realtime acquired_turn = 0, done_turn_at = 0, acquired_hold = 0, done_hold_at = 0;
    integer clears = 0;
    reg [5:0] fine_mid_word = 6'd0;
    reg [5:0] fine_before_done = 6'd0;

    always @(negedge turn.word_clk) fine_mid_word = turn.fine_i;
    always @(posedge turn.acquired) acquired_turn = $realtime;
    always @(posedge hold.acquired) acquired_hold = $realtime;
    always @(posedge detclr_turn) if (!done_turn) clears = clears + 1;
    always @(posedge done_turn) begin
        done_turn_at = $realtime;
        fine_before_done = fine_mid_word;
    end
    always @(posedge done_hold) done_hold_at = $realtime;

    // DONE must stay low while the trim runs
    always @(posedge trim.word_clk)
        if (done_trim && trim.busy) begin
            $display("FAIL: trim DONE while busy");
            errors = errors + 1;
        end

    initial begin
        #1000;
        if (done_turn !== 1'b0 || done_fail !== 1'b0 || done_trim !== 1'b0 || done_apart !== 1'b0) begin
            $display("FAIL: DONE not low after the first word: %b %b %b %b", done_turn, done_fail, done_trim,
                     done_apart);
            errors = errors + 1;
        end
        #4000;
        // after reset: F 32 on I, 31 on Q, four coarse cells each, duty codes 32, chop low
        if (bank_turn !== {6'd32, 6'd31, 8'h0f, 8'h0f} || duty_turn !== {6'd32, 6'd32} || chop_turn !== 1'b0) begin
            $display("FAIL: bank pins after reset %h, duty %h, chop %b", bank_turn, duty_turn, chop_turn);
            errors = errors + 1;
        end
        if (trim_turn !== {1'b0, 6'd40, 6'd5, 6'd37}) begin
            $display("FAIL: trim pins in loop mode %b", trim_turn);
            errors = errors + 1;
        end
        #995000;

        // Tracking decisions 5 words apart: a first decision with nothing to pair, a step, a hold, a
        // turn and DONE a word later
        if (acquired_turn == 0 || done_turn_at - acquired_turn != 21 * 2000) begin
            $display("FAIL: acquired at %0t, DONE at %0t, expected 21 words apart", acquired_turn, done_turn_at);
            errors = errors + 1;
        end
        if (fine_before_done != 6'd29 || turn.duty_i != 6'd19 || turn.duty_q != 6'd19) begin
            $display("FAIL: F %0d before DONE, duty %0d and %0d, expected 29, 19 and 19", fine_before_done, turn.duty_i,
                     turn.duty_q);
            errors = errors + 1;
        end
        // one clear for each search and each tracking decision, and the one after the last decision
        if (clears != 7) begin
            $display("FAIL: %0d toggle clears before DONE, expected 7", clears);
            errors = errors + 1;
        end
        if (acquired_hold == 0 || done_hold_at - acquired_hold != 21 * 2000 || hold.fine_i != 6'd29
            || hold.duty_i != 6'd11) begin
            $display("FAIL: held loop acquired at %0t, DONE at %0t, F %0d, duty %0d", acquired_hold, done_hold_at,
                     hold.fine_i, hold.duty_i);
            errors = errors + 1;
        end
        if (done_fail !== 1'b1 || fail.failure != 2'd1 || bank_fail[15:0] !== {8'h00, 8'hff}) begin
            $display("FAIL: failed loop: DONE %b, failure %0d, coarse %h", done_fail, fail.failure, bank_fail[15:0]);
            errors = errors + 1;
        end
        if (done_apart !== 1'b1 || apart.failure != 2'd3 || apart.fine_i != 6'd32) begin
            $display("FAIL: toggles apart: DONE %b, failure %0d", done_apart, apart.failure);
            errors = errors + 1;
        end
        if (done_trim !== 1'b1 || trim.busy || trim_trim[18] !== 1'b0 || trim_trim[17:0] !== {3{6'b111111}}) begin
            $display("FAIL: trim DONE %b busy %b pins %b", done_trim, trim.busy, trim_trim);
            errors = errors + 1;
        end
        if (errors == 0) $display("PASS");
        $finish;
    end
endmodule
