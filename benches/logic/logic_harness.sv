// Clocks, comparator playback and register port around thalweg_logic for the cocotb bench
`timescale 1ps/1ps

module logic_harness;

    logic [3:0]   ck = 4'b0011;
    logic         rst_n;
    logic [27:0]  comp = '0;
    logic [2:0]   det = '0;
    logic [3:0]   tog = '0;
    logic [3:0]   tog_late = '0;
    logic [111:0] comp_next = '0;
    logic [7:0]   reg_addr = '0;
    logic [31:0]  reg_wdata = '0;
    logic         reg_write = 1'b0;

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

    initial rst_n = 1'b0;

    thalweg_logic logic_top (.*);

    // The outputs that the stand-in reads every word, in one vector so that it takes a single read
    logic [292:0] lane_ports;

    assign lane_ports = {decisions, decisions_valid, status, chop, detclr, duty_q, duty_i, partner_prbs_req,
                         partner_idle_req, coarse_q, coarse_i, fine_q, fine_i, boost, ctle_offset, det_trim, det_fast,
                         detcal, trim, cal, hold};

    // Quadrature clocks, 2 GHz, slice k falling 125 ps after slice k - 1
    always begin
        #125 ck[0] = 1'b0; ck[2] = 1'b1;
        #125 ck[1] = 1'b0; ck[3] = 1'b1;
        #125 ck[0] = 1'b1; ck[2] = 1'b0;
        #125 ck[1] = 1'b1; ck[3] = 1'b0;
    end

    // Detector toggles
    // DETCLR's release is retimed on the fall of slice 3's clock, so slice 0's toggle moves first.
    // A toggle in tog_late misses its first event after a release and runs out of step. Each
    // toggle changes 20 ps after its clock's fall.
    logic       released = 1'b0;
    logic [3:0] missing = '0;

    always @(negedge ck[3]) released <= !detclr;

    for (genvar k = 0; k < 4; k++) begin : toggle
        always @(negedge ck[k]) begin
            if (!released) begin
                tog[k] <= #20 1'b0;
                missing[k] = tog_late[k];
            end else if (missing[k]) begin
                missing[k] = 1'b0;
            end else begin
                tog[k] <= #20 !tog[k];
            end
        end
    end

    // Comparator playback
    // The stand-in writes four samples of every comparator a word. Slice k samples
    // on its falling clock edge and its comparators answer 100 ps later, so
    // a word is latched at slice 0's sample and the stand-in writes the next one
    // at the strobe, 250 ps after, away from every capture edge.
    logic [111:0] playing = '0;
    logic [1:0]   slot [4] = '{2'd0, 2'd0, 2'd0, 2'd0};
    logic         strobe = 1'b0;

    for (genvar k = 0; k < 4; k++) begin : slice
        always @(negedge ck[k]) begin
            if (k == 0 && slot[0] == 2'd0) begin
                playing = comp_next;
                strobe <= #250 1'b1;
                strobe <= #1250 1'b0;
            end
            comp[7 * k +: 7] <= #100 playing[28 * slot[k] + 7 * k +: 7];
            slot[k] = slot[k] + 2'd1;
        end
    end

endmodule
