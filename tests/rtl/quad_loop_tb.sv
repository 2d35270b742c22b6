// quad_loop: search direction, coarse moves, one-sided moves at the end of a bank, failure, tracking
// and the averager select
`timescale 1ps/1ps

module quad_loop_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       det = 1'b0;
    logic       acquired, failed, det_fast;
    logic [5:0] fine_i, fine_q;
    logic [7:0] coarse_i, coarse_q;

    quad_loop dut (.*);

    always #1000 clk = ~clk;

    int errors = 0;

    task automatic expect_state(input string what, input logic condition);
        if (!condition) begin
            $display("FAIL %s: F %0d/%0d, cells %b/%b, acquired %b, failed %b", what, fine_i, fine_q, coarse_i,
                     coarse_q, acquired, failed);
            errors++;
        end
    endtask

    task automatic begin_search();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // A detector with its null at a given F, for the cells of the test
    int null_code;
    logic follow = 1'b0;

    always @(negedge clk) if (follow) det = int'(fine_i) < null_code;

    initial begin
        rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        expect_state("reset at mid range", fine_i == 6'd32 && fine_q == 6'd31 && coarse_i == 8'h0f && coarse_q == 8'h0f);
        expect_state("fast averager from reset", det_fast === 1'b1);

        // Null inside the range: the search lands next to it and tracking dithers around it
        null_code = 45;
        follow    = 1'b1;
        begin_search();
        repeat (10) @(negedge clk);
        expect_state("fast averager while searching", !acquired && det_fast === 1'b1);
        repeat (30) @(negedge clk);
        expect_state("quiet averager while tracking", acquired && det_fast === 1'b0);
        expect_state("acquired near code 45", acquired && fine_i >= 6'd43 && fine_i <= 6'd46);
        expect_state("Q on 63 - F", fine_q == 6'd63 - fine_i);
        repeat (80) @(negedge clk);
        expect_state("tracking stays near code 45", fine_i >= 6'd43 && fine_i <= 6'd46 && coarse_i == 8'h0f);

        // DET always high: moves toward I until both banks are at their ends, then fails
        follow = 1'b0;
        det    = 1'b1;
        begin_search();
        repeat (30) @(negedge clk);
        expect_state("one move toward I after a search at 63", coarse_i == 8'h1f && coarse_q == 8'h07);
        expect_state("fast again once a start ends tracking", det_fast === 1'b1);
        repeat (200) @(negedge clk);
        expect_state("calibration failure with I full and Q empty", failed && coarse_i == 8'hff && coarse_q == 8'h00);

        // From a one-sided state only the buffer that still has a cell moves
        det = 1'b0;
        dut.cells_i = 4'd0;
        dut.cells_q = 4'd6;
        begin_search();
        repeat (30) @(negedge clk);
        expect_state("only Q takes a cell when I has none", coarse_i == 8'h00 && coarse_q == 8'h7f && !failed);
        repeat (60) @(negedge clk);
        expect_state("then neither can and the loop fails", failed && coarse_i == 8'h00 && coarse_q == 8'hff);

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
