// Replays comparator and clock events from a transistor-level run through rx_datapath
`timescale 1ps/1ps

module lane_replay_tb;

    logic              rst_n;
    logic [3:0]        ck;
    logic [27:0]       comp;
    logic              three_taps, use_preset;
    logic signed [5:0] pre, main, post;
    logic signed [7:0] h1;
    logic              word_clk, codes_valid, decisions_valid;
    logic [47:0]       codes;
    logic [15:0]       decisions, prbs_word;
    logic              prbs_locked, prbs_lock_lost, prbs_pass;
    logic [31:0]       prbs_bits, prbs_errors;

    rx_datapath dut (
        .rst_n, .ck, .comp, .use_preset, .three_taps, .pre, .main, .post, .h1,
        .prbs_gen_enable(1'b0), .prbs_check_enable(1'b1),
        .word_clk, .codes, .codes_valid, .decisions, .decisions_valid, .prbs_word,
        .prbs_locked, .prbs_lock_lost, .prbs_pass, .prbs_bits, .prbs_errors
    );

    string events_path, decisions_path;
    int    decisions_file;
    int    words_written;

    // Token checks
    function automatic bit is_hex(input byte c);
        return (c >= "0" && c <= "9") || (c >= "a" && c <= "f") || (c >= "A" && c <= "F");
    endfunction

    function automatic longint hex_value(input string text);
        longint value;
        value = 0;
        for (int i = 0; i < text.len(); i++) begin
            byte c;
            c = text[i];
            if (c >= "0" && c <= "9")      value = value * 16 + (c - "0");
            else if (c >= "a" && c <= "f") value = value * 16 + (c - "a" + 10);
            else                           value = value * 16 + (c - "A" + 10);
        end
        return value;
    endfunction

    function automatic bit is_decimal(input string text);
        if (text.len() == 0 || text.len() > 15) return 0;
        for (int i = 0; i < text.len(); i++) if (text[i] < "0" || text[i] > "9") return 0;
        return 1;
    endfunction

    function automatic bit is_hex_word(input string text, input int digits);
        if (text.len() != digits) return 0;
        for (int i = 0; i < text.len(); i++) if (!is_hex(text[i])) return 0;
        return 1;
    endfunction

    // Settings
    initial begin
        int value;
        if (!$value$plusargs("events=%s", events_path)) $fatal(1, "no +events=<path> given");
        if (!$value$plusargs("decisions=%s", decisions_path)) $fatal(1, "no +decisions=<path> given");

        use_preset = 1'b0;
        three_taps = 1'b1;
        pre  = 6'sd0;
        main = 6'sd16;
        post = 6'sd0;
        h1   = 8'sd0;
        if ($value$plusargs("preset=%d", value)) use_preset = value[0];
        if ($value$plusargs("three_taps=%d", value)) three_taps = value[0];
        if ($value$plusargs("pre=%d", value)) pre = 6'(value);
        if ($value$plusargs("main=%d", value)) main = 6'(value);
        if ($value$plusargs("post=%d", value)) post = 6'(value);
        if ($value$plusargs("h1=%d", value)) h1 = 8'(value);
        $display("taps: preset %0d three_taps %0d pre %0d main %0d post %0d h1 %0d", use_preset,
                 three_taps, pre, main, post, h1);

        decisions_file = $fopen(decisions_path, "w");
        if (decisions_file == 0) $fatal(1, "cannot write %s", decisions_path);
        words_written = 0;
    end

    // Reset
    initial begin
        longint reset_ps;
        rst_n = 1'b0;
        if (!$value$plusargs("reset_ps=%d", reset_ps)) reset_ps = 1000;
        #(reset_ps);
        rst_n = 1'b1;
    end

    // Events
    initial begin
        int     events_file, line_number, fields;
        string  line, time_text, ck_text, comp_text, extra;
        longint event_ps;

        ck   = 4'b0000;
        comp = '0;
        events_file = $fopen(events_path, "r");
        if (events_file == 0) $fatal(1, "cannot open events file %s", events_path);

        line_number = 0;
        while ($fgets(line, events_file) != 0) begin
            line_number++;
            time_text = "";
            ck_text   = "";
            comp_text = "";
            extra     = "";
            fields = $sscanf(line, "%s %s %s %s", time_text, ck_text, comp_text, extra);
            if (fields <= 0 || time_text[0] == "#") continue;
            if (fields != 3 || !is_decimal(time_text) || !is_hex_word(ck_text, 1) || !is_hex_word(comp_text, 7))
                $fatal(1, "%s line %0d cannot be parsed: %s", events_path, line_number, line);

            event_ps = time_text.atoi();
            if (event_ps < $time)
                $fatal(1, "%s line %0d goes back in time to %0d ps", events_path, line_number, event_ps);
            #(event_ps - $time);
            ck   = 4'(hex_value(ck_text));
            comp = 28'(hex_value(comp_text));
        end
        $fclose(events_file);
        if (line_number == 0) $fatal(1, "%s holds no events", events_path);

        #2000;
        $fclose(decisions_file);
        $display("replayed %0d lines to %0d ps, %0d decision words, checker: locked %0d lost %0d bits %0d errors %0d",
                 line_number, $time, words_written, prbs_locked, prbs_lock_lost, prbs_bits, prbs_errors);
        $finish;
    end

    // Decisions, symbol 0 first
    always @(negedge word_clk) begin
        if (rst_n && decisions_valid) begin
            string bits;
            bits = "";
            for (int n = 0; n < 16; n++) bits = {bits, decisions[n] === 1'b1 ? "1" : decisions[n] === 1'b0 ? "0" : "x"};
            $fwrite(decisions_file, "%0d %s\n", words_written, bits);
            words_written++;
        end
    end

endmodule
