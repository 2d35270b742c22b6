// Capture and deserializer against a known code sequence on four phase-shifted clocks
`timescale 1ps/1ps

module capture_tb;

    localparam int SYMBOLS = 640;
    localparam int START   = 3000;

    logic        rst_n;
    logic [3:0]  ck;
    logic [27:0] comp;
    logic        sym_clk, sym_rst_n, word_clk, group_valid, word_valid;
    logic [1:0]  word_phase;
    logic [11:0] group;
    logic [47:0] word;

    capture capture (
        .rst_n, .ck, .comp, .sym_clk, .sym_rst_n, .word_clk, .word_phase, .group, .group_valid
    );

    deserializer deserializer (
        .sym_clk, .sym_rst_n, .word_clk, .word_phase, .group, .group_valid, .word, .word_valid
    );

    logic [2:0] sent [SYMBOLS];
    logic [6:0] bubbled [SYMBOLS];
    int         failures = 0;

    function automatic logic [6:0] thermometer(input logic [2:0] code);
        return 7'((8'd1 << code) - 8'd1);
    endfunction

    // Code sequence and bubbles
    initial begin
        logic [15:0] lfsr;
        lfsr = 16'hace1;
        for (int i = 0; i < SYMBOLS; i++) begin
            for (int b = 0; b < 3; b++) lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            sent[i]    = lfsr[2:0];
            bubbled[i] = thermometer(sent[i]);
        end
        sent[201] = 3'd5;
        bubbled[201] = 7'b0011011;
        sent[330] = 3'd2;
        bubbled[330] = 7'b0010011;
    end

    // Slice clocks, ck[k] falling at START + 500 n + 125 k
    initial begin
        ck = 4'b0000;
        #(START - 250);
        forever begin
            ck[0] = 1'b1; ck[2] = 1'b0;
            #125;
            ck[1] = 1'b1; ck[3] = 1'b0;
            #125;
            ck[0] = 1'b0; ck[2] = 1'b1;
            #125;
            ck[1] = 1'b0; ck[3] = 1'b1;
            #125;
        end
    end

    // Comparators, unknown for 150 ps after their sampling edge
    for (genvar k = 0; k < 4; k++) begin : slice
        initial begin
            int i;
            comp[7*k +: 7] = 7'd0;
            i = k;
            forever begin
                @(negedge ck[k]);
                comp[7*k +: 7] = 7'bx;
                #150;
                comp[7*k +: 7] = (i < SYMBOLS) ? bubbled[i] : 7'd0;
                i = i + 4;
            end
        end
    end

    // Check words
    initial begin
        int  offset, words;
        time last_edge;
        offset    = -1;
        words     = 0;
        last_edge = 0;
        rst_n     = 1'b0;
        #1000;
        rst_n = 1'b1;

        while (words < SYMBOLS / 16 - 4) begin
            @(posedge word_clk);
            if (last_edge != 0 && $time - last_edge != 2000) begin
                $display("FAIL word clock period %0t ps", $time - last_edge);
                failures++;
            end
            last_edge = $time;
            if (!word_valid) continue;
            if (^word === 1'bx) begin
                $display("FAIL unknown bits in word %0d", words);
                failures++;
            end
            if (offset < 0) begin
                for (int i = 0; i + 16 <= SYMBOLS; i++) begin
                    bit found;
                    found = 1;
                    for (int n = 0; n < 16; n++) if (word[3*n +: 3] !== sent[i + n]) found = 0;
                    if (found) begin
                        offset = i;
                        break;
                    end
                end
                if (offset < 0 || offset > 64) begin
                    $display("FAIL first valid word at symbol %0d", offset);
                    $fatal(1, "no alignment");
                end
                $display("first valid word starts at symbol %0d", offset);
            end
            for (int n = 0; n < 16; n++) begin
                if (word[3*n +: 3] !== sent[offset + 16 * words + n]) begin
                    $display("FAIL symbol %0d got %0d expected %0d", offset + 16 * words + n,
                             word[3*n +: 3], sent[offset + 16 * words + n]);
                    failures++;
                end
            end
            words++;
        end

        if (offset > 201 || offset + 16 * words < 331) begin
            $display("FAIL bubbles not covered");
            failures++;
        end
        if (failures == 0) $display("PASS %0d words, %0d symbols", words, 16 * words);
        else $fatal(1, "%0d failures", failures);
        $finish;
    end

endmodule
