// quad_bench stop request and pin order, on Icarus alone
`timescale 1ps/1ps

module quad_bench_tb;

    reg clock = 1'b0;
    always #250 clock = !clock;

    // loop that acquires at F 32 (DET high on the first trial only), then tracks down to 29 and
    // turns back up at the fourth tracking decision
    wire det_acquire;
    wire [6:0] trim_acquire;
    wire [27:0] bank_acquire;
    wire done_acquire;
    quad_bench #(.MODE(1), .DET_TRIM(6'd37), .TURNS(1)) acquire (
        .in({det_acquire, clock}), .trim_pins(trim_acquire), .bank_pins(bank_acquire), .done(done_acquire));
    assign det_acquire = acquire.acquired ? acquire.fine_i < 6'd30 : acquire.loop_unit.position == 3'd5;

    // loop that runs out of coarse cells: DET always low
    wire [6:0] trim_fail;
    wire [27:0] bank_fail;
    wire done_fail;
    quad_bench #(.MODE(1)) fail (
        .in({1'b0, clock}), .trim_pins(trim_fail), .bank_pins(bank_fail), .done(done_fail));

    // detector trim
    wire [6:0] trim_trim;
    wire [27:0] bank_trim;
    wire done_trim;
    quad_bench #(.MODE(0)) trim (
        .in({1'b1, clock}), .trim_pins(trim_trim), .bank_pins(bank_trim), .done(done_trim));

    integer errors = 0;
    realtime acquired_at = 0;
    realtime done_at = 0;
    reg [5:0] fine_mid_word = 6'd0;
    reg [5:0] fine_before_done = 6'd0;

    // F in the middle of each word, and the last such value before DONE
    always @(negedge acquire.word_clk) fine_mid_word = acquire.fine_i;
    always @(posedge acquire.acquired) acquired_at = $realtime;
    always @(posedge done_acquire) begin
        done_at = $realtime;
        fine_before_done = fine_mid_word;
    end

    // DONE must stay low while the trim runs
    always @(posedge trim.word_clk)
        if (done_trim && trim.busy) begin
            $display("FAIL: trim DONE while busy");
            errors = errors + 1;
        end

    initial begin
        #1000;
        if (done_acquire !== 1'b0 || done_fail !== 1'b0 || done_trim !== 1'b0) begin
            $display("FAIL: DONE not low after the first word: %b %b %b", done_acquire, done_fail, done_trim);
            errors = errors + 1;
        end
        #4000;
        // after reset: F 32 on I, 31 on Q, four coarse cells each
        if (bank_acquire !== {6'd32, 6'd31, 8'h0f, 8'h0f}) begin
            $display("FAIL: bank pins after reset %h", bank_acquire);
            errors = errors + 1;
        end
        if (trim_acquire !== 7'b0100101) begin
            $display("FAIL: trim pins in loop mode %b", trim_acquire);
            errors = errors + 1;
        end
        #626000;
        if (acquired_at == 0 || done_at - acquired_at != 20 * 2000) begin
            $display("FAIL: acquired at %0t, DONE at %0t, expected 20 words apart", acquired_at, done_at);
            errors = errors + 1;
        end
        if (fine_before_done != 6'd30) begin
            $display("FAIL: F %0d before DONE, expected 30 after the turn at 29", fine_before_done);
            errors = errors + 1;
        end
        if (done_fail !== 1'b1 || !fail.failed || bank_fail[15:0] !== {8'h00, 8'hff}) begin
            $display("FAIL: failed loop: DONE %b, failed %b, coarse %h", done_fail, fail.failed, bank_fail[15:0]);
            errors = errors + 1;
        end
        if (done_trim !== 1'b1 || trim.busy) begin
            $display("FAIL: trim DONE %b busy %b", done_trim, trim.busy);
            errors = errors + 1;
        end
        if (errors == 0) $display("PASS");
        $finish;
    end
endmodule
