// PRBS7 (x^7 + x^6 + 1) word generator and self-synchronizing checker, 16 bits a
// word with bit 0 the earliest. The checker predicts each bit from the six- and
// seven-back bits it received, so one line error is counted three times. Because
// an all-zero stream predicts itself, a history of seven zeros is loss of lock,
// and a check passes only while no loss of lock has been seen.
module prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        gen_enable,
    output logic [15:0] gen_word,
    input  logic        check_enable,
    input  logic [15:0] check_word,
    input  logic        check_valid,
    output logic        locked,
    output logic        lock_lost,
    output logic        pass,
    output logic [31:0] bit_count,
    output logic [31:0] error_count
);

    // Generator
    logic [6:0]  gen_history, gen_chain [17];
    logic [15:0] gen_bits;

    assign gen_chain[0] = gen_history;

    for (genvar n = 0; n < 16; n++) begin : generate_bit
        assign gen_bits[n]      = gen_chain[n][5] ^ gen_chain[n][6];
        assign gen_chain[n + 1] = {gen_chain[n][5:0], gen_bits[n]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gen_history <= 7'h7f;
            gen_word    <= '0;
        end else if (gen_enable) begin
            gen_history <= gen_chain[16];
            gen_word    <= gen_bits;
        end
    end

    // Checker
    // The first seven bits after check_enable only fill the history.
    logic [6:0]  history, history_chain [17];
    logic [2:0]  filled, filled_chain [17];
    logic [15:0] checking, wrong, empty;
    logic [4:0]  checked, errors;

    assign history_chain[0] = history;
    assign filled_chain[0]  = filled;

    for (genvar n = 0; n < 16; n++) begin : check_bit
        assign checking[n] = filled_chain[n] == 3'd7;
        assign wrong[n]    = checking[n] && (check_word[n] != (history_chain[n][5] ^ history_chain[n][6]));

        assign history_chain[n + 1] = {history_chain[n][5:0], check_word[n]};
        assign filled_chain[n + 1]  = checking[n] ? 3'd7 : filled_chain[n] + 3'd1;
        assign empty[n]             = filled_chain[n + 1] == 3'd7 && history_chain[n + 1] == 7'd0;
    end

    assign checked = 5'($countones(checking));
    assign errors  = 5'($countones(wrong));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            filled      <= '0;
            lock_lost   <= 1'b0;
            bit_count   <= '0;
            error_count <= '0;
        end else if (!check_enable) begin
            history     <= '0;
            filled      <= '0;
            lock_lost   <= 1'b0;
            bit_count   <= '0;
            error_count <= '0;
        end else if (check_valid) begin
            history     <= history_chain[16];
            filled      <= filled_chain[16];
            lock_lost   <= lock_lost | (|empty);
            bit_count   <= bit_count + 32'(checked);
            error_count <= error_count + 32'(errors);
        end
    end

    assign locked = (filled == 3'd7) && (history != 7'd0);
    assign pass   = locked && !lock_lost && (bit_count != 0) && (error_count == 0);

endmodule
