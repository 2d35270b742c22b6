// Runs trim_fsm against comparators and a CTLE built from the offset bench's transistor figures
`timescale 1ps/1ps

module offset_trim_tb;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         start_comparators = 1'b0, start_detector = 1'b0, start_ctle = 1'b0;
    logic [27:0]  raw;
    logic         det;
    logic         busy, hold, detcal;
    logic [27:0]  cal;
    logic [167:0] trim;
    logic [5:0]   det_trim, ctle_offset;

    trim_fsm dut (.*);

    always #1000 clk = ~clk;

    // Switching input of each comparator at code +0 and its step, its tap, and the CTLE's DAC table, in mV
    real threshold [29];
    real step [29];
    real tap [29];
    real ctle_zero;
    real ctle_bits [5];
    real ctle_bits_negative [5];
    int  use_detector;

    function automatic int signed_code(input logic [5:0] code);
        return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
    endfunction

    function automatic real switching(input int n, input logic [5:0] code);
        return threshold[n] + step[n] * signed_code(code);
    endfunction

    function automatic real ctle_output(input logic [5:0] code);
        real value;
        value = ctle_zero;
        for (int b = 0; b < 5; b++)
            if (code[b])
                value += code[5] ? ctle_bits_negative[b] : ctle_bits[b];
        return value;
    endfunction

    // A comparator answers one when its input lies above its switching point
    always_comb begin
        for (int n = 0; n < 28; n++)
            raw[n] = cal[n] ? tap[n] > switching(n, trim[6 * n +: 6]) : 1'b0;
        det = detcal && 0.0 > switching(28, det_trim);

        // idle line through the tracking T/H to the 0 mV comparators
        if (!hold && !detcal)
            for (int k = 0; k < 4; k++)
                raw[7 * k + 3] = ctle_output(ctle_offset) > switching(7 * k + 3, trim[6 * (7 * k + 3) +: 6]);
    end

    task automatic run(input int job);
        @(negedge clk);
        case (job)
            0: start_comparators = 1'b1;
            1: start_detector = 1'b1;
            default: start_ctle = 1'b1;
        endcase
        @(negedge clk) {start_comparators, start_detector, start_ctle} = 3'b000;

        // bounded wait, a trim takes well under a million words
        for (int count = 0; count < 1000000 && busy; count++)
            @(negedge clk);
        if (busy) begin
            $display("offset_trim timeout in job %0d", job);
            $finish;
        end
    endtask

    initial begin
        string path;
        int file, found;

        if (!$value$plusargs("model=%s", path)) begin
            $display("offset_trim error: no +model file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("offset_trim error: cannot open %s", path);
            $finish;
        end
        for (int n = 0; n < 29; n++) begin
            found = $fscanf(file, "%f %f %f\n", threshold[n], step[n], tap[n]);
            if (found != 3) begin
                $display("offset_trim error: comparator line %0d garbled", n);
                $finish;
            end
        end
        found = $fscanf(file, "%d %f %f %f %f %f %f %f %f %f %f %f\n", use_detector, ctle_zero,
                        ctle_bits[0], ctle_bits[1], ctle_bits[2], ctle_bits[3], ctle_bits[4],
                        ctle_bits_negative[0], ctle_bits_negative[1], ctle_bits_negative[2],
                        ctle_bits_negative[3], ctle_bits_negative[4]);
        if (found != 12) begin
            $display("offset_trim error: CTLE line garbled");
            $finish;
        end
        $fclose(file);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        run(0);
        if (use_detector != 0)
            run(1);
        run(2);

        for (int n = 0; n < 28; n++)
            $display("offset_trim comparator %0d word %0d", n, trim[6 * n +: 6]);
        if (use_detector != 0)
            $display("offset_trim detector word %0d", det_trim);
        $display("offset_trim ctle word %0d", ctle_offset);
        $display("offset_trim done at %0t ps", $time);
        $finish;
    end

endmodule
