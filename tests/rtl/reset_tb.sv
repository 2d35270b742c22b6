// Every rx_datapath output is known in reset and after it, with and without clocks
`timescale 1ps/1ps

module reset_tb;

    logic              rst_n;
    logic [3:0]        ck;
    logic [27:0]       comp;
    logic              word_clk, codes_valid, decisions_valid;
    logic [47:0]       codes;
    logic [15:0]       decisions, prbs_word;
    logic              prbs_locked, prbs_lock_lost, prbs_pass;
    logic [31:0]       prbs_bits, prbs_errors;

    rx_datapath dut (
        .rst_n, .ck, .comp, .use_preset(1'b1), .three_taps(1'b1), .pre(6'sd0), .main(6'sd16),
        .post(6'sd0), .h1(8'sd0), .prbs_gen_enable(1'b1), .prbs_check_enable(1'b1),
        .word_clk, .codes, .codes_valid, .decisions, .decisions_valid, .prbs_word,
        .prbs_locked, .prbs_lock_lost, .prbs_pass, .prbs_bits, .prbs_errors
    );

    int unknown = 0;

    task automatic check(input string when);
        logic [149:0] outputs;
        outputs = {word_clk, codes, codes_valid, decisions, decisions_valid, prbs_word,
                   prbs_locked, prbs_lock_lost, prbs_pass, prbs_bits, prbs_errors};
        if ($isunknown(outputs)) begin
            $display("FAIL unknown output %s: %b", when, outputs);
            unknown++;
        end
    endtask

    initial begin
        rst_n = 1'b0;
        ck    = 4'b0000;
        comp  = '0;
        #100;
        check("in reset, clocks stopped");

        fork
            forever begin
                #125 ck[1] = 1'b1; ck[3] = 1'b0;
                #125 ck[0] = 1'b0; ck[2] = 1'b1;
                #125 ck[1] = 1'b0; ck[3] = 1'b1;
                #125 ck[0] = 1'b1; ck[2] = 1'b0;
            end
            begin
                #3000 check("in reset, clocks running");
                rst_n = 1'b1;
                repeat (400) begin
                    #125 check("after reset");
                end
                if (unknown == 0) $display("PASS");
                else $fatal(1, "%0d checks saw unknown outputs", unknown);
                $finish;
            end
        join
    end

endmodule
