// quad_loop: toggle check, searches in both chop states and their mean, tracking, coarse moves and
// the three failures
`timescale 1ps/1ps

module quad_loop_tb;

    logic       clk = 1'b0;
    logic       clki = 1'b1;
    logic       rst_n;
    logic       start = 1'b0;
    logic [3:0] tog;
    logic [2:0] det;
    logic       acquired, det_fast, detclr, chop;
    logic [1:0] failure;
    logic [5:0] fine_i, fine_q, duty_i, duty_q;
    logic [7:0] coarse_i, coarse_q;

    quad_loop dut (.*);

    // Word clock rising on every fourth fall of the I clock
    always #250 clki = ~clki;
    always @(negedge clki) begin
        @(negedge clki);
        clk = ~clk;
    end

    int errors = 0;

    task automatic expect_state(input string what, input logic condition);
        if (!condition) begin
            $display("FAIL %s: F %0d/%0d, duty %0d/%0d, cells %b/%b, chop %b, acquired %b, failure %0d", what, fine_i,
                     fine_q, duty_i, duty_q, coarse_i, coarse_q, chop, acquired, failure);
            errors++;
        end
    endtask

    task automatic begin_search();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Toggles in step unless one is held apart
    logic       toggles = 1'b0;
    logic [3:0] apart = 4'b0000;

    always @(negedge clki) toggles <= detclr ? 1'b0 : !toggles;
    assign tog = {4{toggles}} ^ apart;

    // Detector nulls in each chop state; each pair asks for a higher code below its null, and CHOP
    // inverts what it says
    int nulls [3][2];
    logic [5:0] codes [3];

    assign codes = '{fine_i, duty_i, duty_q};

    always @(negedge clk)
        for (int k = 0; k < 3; k++)
            det[k] <= chop ^ (int'(codes[k]) < nulls[k][chop]);

    task automatic set_nulls(input int fine_0, input int fine_1, input int duty_i_0, input int duty_i_1,
                             input int duty_q_0, input int duty_q_1);
        nulls = '{'{fine_0, fine_1}, '{duty_i_0, duty_i_1}, '{duty_q_0, duty_q_1}};
    endtask

    // Clear pulse and chop state through a search
    int clear_words = 0;
    int chop_words = 0;
    int code_changes = 0;
    logic [11:0] last_codes;

    always @(posedge clk) begin
        if (detclr) clear_words++;
        if (chop) chop_words++;
        if ({fine_i, duty_i} !== last_codes) code_changes++;
        last_codes = {fine_i, duty_i};
    end

    initial begin
        set_nulls(43, 47, 20, 24, 50, 50);
        rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        expect_state("reset at mid range", fine_i == 6'd32 && fine_q == 6'd31 && duty_i == 6'd32 && duty_q == 6'd32
                     && coarse_i == 8'h0f && coarse_q == 8'h0f);
        expect_state("fast averagers, no clear, chop low from reset", det_fast === 1'b1 && detclr === 1'b0 && chop === 1'b0);

        // Both searches, then the means. Each search stops on the code below its null, so F
        // ends at (42 + 46) / 2, duty I at (19 + 23) / 2 and duty Q at 49.
        begin_search();
        expect_state("toggles cleared after the start", detclr === 1'b1);
        @(negedge clk);
        expect_state("toggles released with chop low", detclr === 1'b0 && chop === 1'b0);
        repeat (18) @(negedge clk);
        expect_state("chop low through the first search", !acquired && chop === 1'b0 && det_fast === 1'b1);
        repeat (16) @(negedge clk);
        expect_state("chop high for the second search", !acquired && chop === 1'b1 && clear_words == 2);
        repeat (17) @(negedge clk);
        expect_state("means of the two searches", acquired && det_fast === 1'b0 && fine_i == 6'd44 && duty_i == 6'd21
                     && duty_q == 6'd49 && fine_q == 6'd19);

        // Tracking swaps chop every decision. F and duty I hold inside the dead band between their
        // two nulls, and duty Q, with one null for both, dithers around it.
        clear_words = 0;
        chop_words = 0;
        code_changes = 0;
        repeat (272) @(negedge clk);
        expect_state("tracking holds the means", fine_i == 6'd44 && duty_i == 6'd21 && code_changes == 0);
        expect_state("one null for both chop states", duty_q == 6'd49 || duty_q == 6'd50);
        expect_state("tracking clears the toggles at every swap", clear_words >= 53 && clear_words <= 55);
        expect_state("half the tracking time in each chop state", chop_words >= 128 && chop_words <= 144);

        // Both nulls of every pair move up by four codes: the codes follow until they are inside again
        set_nulls(47, 51, 24, 28, 54, 54);
        repeat (260) @(negedge clk);
        expect_state("tracking follows a drift", fine_i >= 6'd47 && fine_i <= 6'd51 && duty_i >= 6'd24 && duty_i <= 6'd28
                     && duty_q >= 6'd53 && duty_q <= 6'd54 && failure == 2'd0);

        // F at the top of its range in the second search: one cell toward I and a new start with chop low
        set_nulls(40, 70, 20, 24, 50, 50);
        begin_search();
        repeat (58) @(negedge clk);
        expect_state("cell toward I after the second search", coarse_i == 8'h1f && coarse_q == 8'h07 && chop === 1'b0
                     && !acquired);

        // F always short of its null: moves toward I until both banks are at their ends, then fails
        set_nulls(70, 70, 20, 24, 50, 50);
        repeat (400) @(negedge clk);
        expect_state("cells used up with I full and Q empty", failure == 2'd1 && coarse_i == 8'hff && coarse_q == 8'h00);

        // From a one-sided state only the buffer that still has a cell moves
        set_nulls(-5, -5, 20, 24, 50, 50);
        dut.cells_i = 4'd0;
        dut.cells_q = 4'd6;
        begin_search();
        repeat (42) @(negedge clk);
        expect_state("only Q takes a cell when I has none", coarse_i == 8'h00 && coarse_q == 8'h7f && failure == 2'd0);
        repeat (80) @(negedge clk);
        expect_state("then neither can and the loop fails", failure == 2'd1 && coarse_q == 8'hff);

        // Duty Q beyond its range fails at the end of the first search
        dut.cells_i = 4'd4;
        dut.cells_q = 4'd4;
        set_nulls(40, 44, 20, 24, 70, 70);
        begin_search();
        repeat (42) @(negedge clk);
        expect_state("duty out of range", failure == 2'd2 && duty_q == 6'd63 && !acquired);

        // A toggle released out of step fails at the check, before any search decision
        set_nulls(43, 47, 20, 24, 50, 50);
        apart = 4'b0100;
        begin_search();
        repeat (8) @(negedge clk);
        expect_state("toggles apart", failure == 2'd3 && fine_i == 6'd32 && duty_i == 6'd32);

        // In step again, the same start acquires
        apart = 4'b0000;
        begin_search();
        repeat (82) @(negedge clk);
        expect_state("acquired with the toggles in step", acquired && failure == 2'd0 && fine_i == 6'd44);

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
