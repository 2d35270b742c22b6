// Every thalweg_logic output and every register is known in reset and after it, and
// every register's value at the first word clock after a reset is printed
`timescale 1ps/1ps

module logic_reset_tb;

    logic [3:0]   ck;
    logic         rst_n;
    logic [27:0]  comp;
    logic [2:0]   det;
    logic [3:0]   tog;
    logic [7:0]   reg_addr;
    logic [31:0]  reg_wdata;
    logic         reg_write;

    logic         hold, detcal, det_fast, boost, partner_idle_req, partner_prbs_req, detclr, chop;
    logic [27:0]  cal;
    logic [167:0] trim;
    logic [17:0]  det_trim;
    logic [5:0]   ctle_offset, fine_i, fine_q, duty_i, duty_q;
    logic [7:0]   coarse_i, coarse_q, status;
    logic [31:0]  reg_rdata;
    logic         word_clk, codes_valid, decisions_valid, prbs_locked, prbs_lock_lost, prbs_pass;
    logic [47:0]  codes;
    logic [15:0]  decisions, prbs_word;
    logic [31:0]  prbs_bits, prbs_errors;

    thalweg_logic dut (.*);

    int unknown = 0;
    int checks = 0;

    task automatic check(input string when);
        logic [477:0] outputs;
        outputs = {hold, cal, trim, detcal, det_trim, ctle_offset, boost, fine_i, fine_q, coarse_i, coarse_q, duty_i,
                   duty_q, det_fast, detclr, chop,
                   partner_idle_req, partner_prbs_req, reg_rdata, status, word_clk, codes, codes_valid,
                   decisions, decisions_valid, prbs_word, prbs_locked, prbs_lock_lost, prbs_pass, prbs_bits,
                   prbs_errors};
        checks++;
        if ($isunknown(outputs)) begin
            $display("unknown output %s at %0t ps", when, $time);
            unknown++;
        end
    endtask

    // Registers
    // Every address of the map is read once, with the data checked one word clock later.
    int registers [$] = '{8'h00, 8'h01, 8'h02, 8'h03, 8'h04, 8'h05, 8'h06, 8'h07, 8'h08, 8'h09, 8'h0a};
    int resets [$];
    int unused [4] = '{8'h0b, 8'h1f, 8'h3c, 8'hff};

    task automatic read_all();
        foreach (registers[n]) begin
            @(negedge word_clk) reg_addr = 8'(registers[n]);
            @(negedge word_clk);
            checks++;
            if ($isunknown(reg_rdata)) begin
                $display("unknown register %02h: %b", registers[n], reg_rdata);
                unknown++;
            end
        end
    endtask

    initial begin
        for (int n = 0; n < 28; n++) registers.push_back(8'h20 + n);
        resets = registers;
        foreach (unused[n]) resets.push_back(unused[n]);

        rst_n     = 1'b0;
        ck        = 4'b0011;
        comp      = '0;
        det       = '0;
        tog       = '0;
        reg_addr  = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
        #100;
        check("in reset, clocks stopped");

        fork
            forever begin
                #125 ck[0] = 1'b0; ck[2] = 1'b1;
                #125 ck[1] = 1'b0; ck[3] = 1'b1;
                #125 ck[0] = 1'b1; ck[2] = 1'b0;
                #125 ck[1] = 1'b1; ck[3] = 1'b0;
            end
            // A slow comparator pattern keeps the trims moving
            forever #1100 begin
                comp = {comp[26:0], ~comp[27]};
                det  = ~det;
                tog  = ~tog;
            end
            begin
                #3000 check("in reset, clocks running");
                rst_n = 1'b1;
                repeat (800) #125 check("after reset");
                read_all();

                // Writable registers back to known values
                @(negedge word_clk) begin
                    reg_addr  = 8'h02;
                    reg_wdata = 32'h0010_0f3e;
                    reg_write = 1'b1;
                end
                @(negedge word_clk) reg_write = 1'b0;
                read_all();
                repeat (800) #125 check("after the register reads");

                // Reset values
                // Each address gets its own reset and is read at the first word clock
                // that the register block sees out of reset, before training moves anything.
                foreach (resets[n]) begin
                    rst_n    = 1'b0;
                    reg_addr = 8'(resets[n]);
                    #3000 rst_n = 1'b1;
                    wait (dut.word_rst_n);
                    @(posedge word_clk) #10;
                    $display("reset_read %02h %08h", 8'(resets[n]), reg_rdata);
                end

                $display("unknown_outputs = %0d", unknown);
                $display("checks = %0d", checks);
                if (unknown == 0) $display("PASS");
                else $display("FAIL %0d checks saw unknown outputs", unknown);
                $finish;
            end
        join
    end

endmodule
