// PRBS7 generator and checker: lock, a single line error, and streams that must fail
`timescale 1ps/1ps

module prbs_tb;

    logic        clk, rst_n, gen_enable, check_enable, check_valid;
    logic        locked, lock_lost, pass;
    logic [15:0] gen_word, check_word;
    logic [31:0] bit_count, error_count;

    prbs prbs (
        .clk, .rst_n, .gen_enable, .gen_word, .check_enable, .check_word, .check_valid,
        .locked, .lock_lost, .pass, .bit_count, .error_count
    );

    initial begin
        clk = 1'b0;
        forever #1000 clk = ~clk;
    end

    int failures = 0;

    task automatic check(input string name, input bit condition);
        if (!condition) begin
            $display("FAIL %s (locked %b lost %b pass %b bits %0d errors %0d)", name, locked,
                     lock_lost, pass, bit_count, error_count);
            failures++;
        end
    endtask

    // Restart the checker, then feed words from the generator or a fixed pattern
    task automatic restart();
        @(negedge clk);
        check_enable = 1'b0;
        check_valid  = 1'b0;
        @(negedge clk);
        check_enable = 1'b1;
    endtask

    task automatic feed_generator(input int words, input int flip_word, input int flip_bit);
        for (int w = 0; w < words; w++) begin
            check_word = gen_word;
            if (w == flip_word) check_word[flip_bit] = ~check_word[flip_bit];
            check_valid = 1'b1;
            gen_enable  = 1'b1;
            @(negedge clk);
        end
        check_valid = 1'b0;
        gen_enable  = 1'b0;
        @(negedge clk);
    endtask

    task automatic feed_pattern(input int words, input logic [15:0] pattern);
        for (int w = 0; w < words; w++) begin
            check_word  = pattern;
            check_valid = 1'b1;
            @(negedge clk);
        end
        check_valid = 1'b0;
        @(negedge clk);
    endtask

    initial begin
        bit stream [$];
        int period;

        rst_n        = 1'b0;
        gen_enable   = 1'b0;
        check_enable = 1'b0;
        check_valid  = 1'b0;
        check_word   = '0;
        #3500;
        rst_n      = 1'b1;
        gen_enable = 1'b1;
        @(negedge clk);

        // Generator period
        @(negedge clk);
        for (int w = 0; w < 32; w++) begin
            for (int n = 0; n < 16; n++) stream.push_back(gen_word[n]);
            @(negedge clk);
        end
        gen_enable = 1'b0;
        period = 0;
        for (int p = 1; p <= 127 && period == 0; p++) begin
            bit same;
            same = 1;
            for (int i = 0; i + p < stream.size(); i++) if (stream[i] != stream[i + p]) same = 0;
            if (same) period = p;
        end
        check("generator period 127", period == 127);

        // Clean stream, 1024 bits checked after the seven that fill the history
        restart();
        feed_generator(65, -1, 0);
        check("clean stream passes", pass && bit_count == 1033 && error_count == 0 && !lock_lost);

        // One flipped bit, three counts and still locked
        restart();
        feed_generator(20, 9, 5);
        feed_generator(4, -1, 0);
        check("single error counts three", error_count == 3 && locked && !lock_lost && !pass);

        // Flip on the last bit of a word, so the later counts land in the next word
        restart();
        feed_generator(20, 9, 15);
        check("single error across a word counts three", error_count == 3 && !pass);

        // Streams that must not pass
        restart();
        feed_pattern(20, 16'h0000);
        check("all zero fails", lock_lost && !pass);
        restart();
        feed_pattern(20, 16'hffff);
        check("all one fails", error_count != 0 && !pass);
        restart();
        feed_pattern(20, 16'haaaa);
        check("1010 fails", error_count != 0 && !pass);
        restart();
        feed_pattern(20, 16'h5555);
        check("0101 fails", error_count != 0 && !pass);

        // A dead stretch inside a good stream loses lock for good
        restart();
        feed_generator(10, -1, 0);
        feed_pattern(1, 16'h0000);
        feed_generator(10, -1, 0);
        check("zeros inside a stream fail", lock_lost && !pass);

        if (failures == 0) $display("PASS");
        else $fatal(1, "%0d failures", failures);
        $finish;
    end

endmodule
