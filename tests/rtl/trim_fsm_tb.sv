// trim_fsm against noiseless comparators: sign convention, codes, CAL and HOLD, the three detector
// comparators and the CTLE vote
`timescale 1ps/1ps

module trim_fsm_tb;

    logic         clk = 1'b0;
    logic         rst_n;
    logic         start_comparators = 1'b0, start_detector = 1'b0, start_ctle = 1'b0;
    logic [27:0]  raw;
    logic [2:0]   det;
    logic         busy, hold, detcal;
    logic [27:0]  cal;
    logic [167:0] trim;
    logic [17:0]  det_trim;
    logic [5:0]   ctle_offset;

    trim_fsm dut (.*);

    always #1000 clk = ~clk;

    // Offsets in units of 0.1 mV and a 3 mV step; a positive code raises the threshold
    localparam int STEP = 30;
    int offset [31];
    int ctle_offset_tenths;
    int errors = 0;

    function automatic int signed_code(input logic [5:0] code);
        return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
    endfunction

    function automatic int residual(input int n);
        return offset[n] + STEP * signed_code(trim[6 * n +: 6]);
    endfunction

    // A comparator under CAL answers one when it switches early
    always_comb begin
        for (int n = 0; n < 28; n++)
            raw[n] = cal[n] ? residual(n) < 0 : 1'b0;
        for (int k = 0; k < 3; k++)
            det[k] = detcal && offset[28 + k] + STEP * signed_code(det_trim[6 * k +: 6]) < 0;

        // Idle line at the CTLE offset, seen by the four 0 mV comparators
        if (!hold && !detcal)
            for (int k = 0; k < 4; k++)
                raw[7 * k + 3] = ctle_offset_tenths - STEP * signed_code(ctle_offset) > 0;
    end

    // CAL is one comparator a slice, the same index in every slice, and only under HOLD
    always @(negedge clk) begin
        if (cal != 28'd0 && !hold) begin
            $display("FAIL CAL without HOLD: %b", cal);
            errors++;
        end
        // Icarus miscounts $countones of a variable part-select, so each slice is copied first
        for (int k = 0; k < 4; k++) begin
            logic [6:0] slice_cal;
            slice_cal = cal[7 * k +: 7];
            if ((hold && $countones(slice_cal) != 1) || slice_cal != cal[6:0]) begin
                $display("FAIL CAL of slice %0d at %0t ps: %b, HOLD %b", k, $time, cal, hold);
                errors++;
            end
        end
    end

    typedef enum {COMPARATORS, DETECTOR, CTLE} job_t;

    task automatic run(input job_t job);
        @(negedge clk);
        case (job)
            COMPARATORS: start_comparators = 1'b1;
            DETECTOR:    start_detector = 1'b1;
            default:     start_ctle = 1'b1;
        endcase
        @(negedge clk) {start_comparators, start_detector, start_ctle} = 3'b000;
        while (busy) @(negedge clk);
    endtask

    initial begin
        for (int n = 0; n < 31; n++) offset[n] = (n * 137) % 1400 - 700;
        offset[0]  = 0;
        offset[1]  = -929;
        offset[2]  = 929;
        offset[28] = -215;
        offset[29] = 604;
        offset[30] = -31;
        ctle_offset_tenths = 412;

        rst_n = 1'b0;
        #3000 rst_n = 1'b1;
        run(COMPARATORS);
        run(DETECTOR);
        run(CTLE);

        // Without noise the search stops on the near side of the null, within one step
        for (int n = 0; n < 31; n++) begin
            int left;
            left = n < 28 ? residual(n) : offset[n] + STEP * signed_code(det_trim[6 * (n - 28) +: 6]);
            if (!(offset[n] >= 0 ? left >= 0 && left < STEP : left < 0 && left > -STEP)) begin
                $display("FAIL comparator %0d: offset %0d, code %0d, left %0d", n, offset[n],
                         n < 28 ? signed_code(trim[6 * n +: 6]) : signed_code(det_trim[6 * (n - 28) +: 6]), left);
                errors++;
            end
        end
        if (ctle_offset != 6'b1_01101) begin
            $display("FAIL CTLE word %b for 41.2 mV", ctle_offset);
            errors++;
        end
        if (hold || detcal || cal != 28'd0) begin
            $display("FAIL HOLD, DETCAL or CAL left on");
            errors++;
        end

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
