// Equalizer against a symbol-serial reference and hand-worked vectors
`timescale 1ps/1ps

module equalizer_tb;

    logic              word_clk, rst_n, word_valid, three_taps, decisions_valid;
    logic [47:0]       word;
    logic signed [5:0] pre, main, post;
    logic signed [7:0] h1;
    logic [15:0]       decisions;

    equalizer equalizer (
        .word_clk, .rst_n, .word, .word_valid, .three_taps, .pre, .main, .post, .h1,
        .decisions, .decisions_valid
    );

    initial begin
        word_clk = 1'b0;
        forever #1000 word_clk = ~word_clk;
    end

    logic [2:0] codes [$];
    bit         got [$];
    bit         expected [$];
    int         failures = 0;

    // Serial reference: the first and last words only serve as neighbours
    task automatic reference();
        int  total;
        bit  previous;
        expected.delete();
        total    = codes.size();
        previous = 0;
        for (int n = 16; n < total - 16; n++) begin
            int x_later, x_now, x_earlier, y, s;
            x_later   = 2 * codes[n + 1] - 7;
            x_now     = 2 * codes[n] - 7;
            x_earlier = 2 * codes[n - 1] - 7;
            y = (three_taps ? int'(pre) : 0) * x_later + int'(main) * x_now + int'(post) * x_earlier;
            s = previous ? 1 : -1;
            previous = (y - int'(h1) * s) > 0;
            expected.push_back(previous);
        end
    endtask

    // Reset, then stream the codes and collect every valid decision
    task automatic run(input string name);
        int words;
        words = codes.size() / 16;
        got.delete();
        rst_n      = 1'b0;
        word_valid = 1'b0;
        word       = '0;
        @(negedge word_clk);
        rst_n = 1'b1;
        fork
            begin
                for (int w = 0; w < words; w++) begin
                    for (int n = 0; n < 16; n++) word[3*n +: 3] = codes[16*w + n];
                    word_valid = 1'b1;
                    @(negedge word_clk);
                end
                word_valid = 1'b0;
            end
            begin
                while (got.size() < 16 * (words - 2)) begin
                    @(posedge word_clk);
                    #1;
                    if (decisions_valid) for (int n = 0; n < 16; n++) got.push_back(decisions[n]);
                end
            end
        join
        reference();
        for (int i = 0; i < expected.size(); i++) begin
            if (got[i] !== expected[i]) begin
                $display("FAIL %s symbol %0d got %b reference %b", name, i, got[i], expected[i]);
                failures++;
            end
        end
    endtask

    // Hand-worked decision, word w and symbol n counted from the first decided word
    task automatic expect_bit(input string name, input int w, input int n, input bit value);
        if (got[16 * w + n] !== value) begin
            $display("FAIL %s word %0d symbol %0d got %b hand value %b", name, w, n, got[16 * w + n], value);
            failures++;
        end
    endtask

    task automatic fill(input int words, input logic [2:0] code);
        codes.delete();
        repeat (16 * words) codes.push_back(code);
    endtask

    // Main tap flipped together with word `at`: the tables load the new tap with that word, so
    // decisions change from that word on
    task automatic tap_change(input string name, input int words, input int at);
        got.delete();
        three_taps = 1'b1; pre = 6'sd0; main = 6'sd16; post = 6'sd0; h1 = 8'sd0;
        rst_n      = 1'b0;
        word_valid = 1'b0;
        word       = '0;
        @(negedge word_clk);
        rst_n = 1'b1;
        fork
            begin
                for (int w = 0; w < words; w++) begin
                    word       = {16{3'd5}};
                    word_valid = 1'b1;
                    if (w == at) main = -6'sd16;
                    @(negedge word_clk);
                end
                word_valid = 1'b0;
            end
            begin
                while (got.size() < 16 * (words - 2)) begin
                    @(posedge word_clk);
                    #1;
                    if (decisions_valid) for (int n = 0; n < 16; n++) got.push_back(decisions[n]);
                end
            end
        join
        for (int w = 0; w < words - 2; w++) begin
            for (int n = 0; n < 16; n++) expect_bit(name, w, n, (w + 1) < at);
        end
    endtask

    initial begin
        int unsigned seed;
        seed = 7;

        // Random codes
        three_taps = 1'b1; pre = -6'sd3; main = 6'sd16; post = -6'sd6; h1 = 8'sd10;
        codes.delete();
        repeat (16 * 40) codes.push_back(3'($urandom(seed)));
        run("random long");
        three_taps = 1'b0; pre = -6'sd20; h1 = -8'sd12;
        run("random short");
        three_taps = 1'b1; pre = 6'sd31; main = -6'sd32; post = 6'sd31; h1 = 8'sd127;
        run("random extremes");

        // Negative post tap: y = 16 * 1 - 8 * 7 = -40
        three_taps = 1'b1; pre = 6'sd0; main = 6'sd16; post = -6'sd8; h1 = 8'sd0;
        fill(4, 3'd4);
        codes[16 + 3] = 3'd7;
        run("negative post");
        expect_bit("negative post", 0, 4, 1'b0);

        // DFE across word boundaries, main 16 and h1 40
        three_taps = 1'b1; pre = 6'sd0; main = 6'sd16; post = 6'sd0; h1 = 8'sd40;
        fill(5, 3'd4);
        codes[16 + 15] = 3'd7;
        codes[32 + 15] = 3'd0;
        codes[48]      = 3'd3;
        run("dfe boundary");
        expect_bit("dfe boundary", 0, 15, 1'b1);
        expect_bit("dfe boundary", 1, 0, 1'b0);
        expect_bit("dfe boundary", 1, 15, 1'b0);
        expect_bit("dfe boundary", 2, 0, 1'b1);

        // Pre tap, inside a word and across the boundary
        three_taps = 1'b1; pre = -6'sd20; main = 6'sd16; post = 6'sd0; h1 = 8'sd0;
        fill(4, 3'd4);
        codes[16 + 6] = 3'd7;
        codes[32]     = 3'd7;
        run("pre long");
        expect_bit("pre long", 0, 5, 1'b0);
        expect_bit("pre long", 0, 15, 1'b0);

        three_taps = 1'b0;
        run("pre short");
        expect_bit("pre short", 0, 5, 1'b1);
        expect_bit("pre short", 0, 15, 1'b1);

        tap_change("tap change", 6, 3);

        if (failures == 0) $display("PASS");
        else $fatal(1, "%0d failures", failures);
        $finish;
    end

endmodule
