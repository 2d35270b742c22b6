// Three-tap FFE on the ADC codes followed by one loop-unrolled DFE tap, one
// 16-symbol word a cycle. Codes map to odd levels 2c - 7, so y has the units of
// the taps. Each tap's eight products are loaded into a table on every word clock,
// so a tap change takes effect one word later, and each symbol selects its three
// products from the tables. Both DFE candidates are compared for every symbol and
// the previous decision picks one, carried from symbol 15 of one word into symbol 0
// of the next.
module equalizer (
    input  logic              word_clk,
    input  logic              rst_n,
    input  logic [47:0]       word,
    input  logic              word_valid,
    input  logic              three_taps,
    input  logic signed [5:0] pre,
    input  logic signed [5:0] main,
    input  logic signed [5:0] post,
    input  logic signed [7:0] h1,
    output logic [15:0]       decisions,
    output logic              decisions_valid
);

    localparam int W = 12;
    localparam int P = 9;

    // Word window
    logic [47:0] this_word;
    logic [2:0]  before_code;
    logic        this_valid, before_valid;

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            this_word    <= '0;
            this_valid   <= 1'b0;
            before_code  <= '0;
            before_valid <= 1'b0;
        end else begin
            this_word    <= word;
            this_valid   <= word_valid;
            before_code  <= this_word[47:45];
            before_valid <= this_valid;
        end
    end

    // Product tables
    logic signed [5:0] pre_tap;
    logic signed [P-1:0] pre_table [8], main_table [8], post_table [8];

    assign pre_tap = three_taps ? pre : '0;

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int c = 0; c < 8; c++) begin
                pre_table[c]  <= '0;
                main_table[c] <= '0;
                post_table[c] <= '0;
            end
        end else begin
            for (int c = 0; c < 8; c++) begin
                pre_table[c]  <= P'(pre_tap) * P'(2 * c - 7);
                main_table[c] <= P'(main) * P'(2 * c - 7);
                post_table[c] <= P'(post) * P'(2 * c - 7);
            end
        end
    end

    // FFE and DFE candidates
    logic signed [W-1:0] h1_tap;
    logic signed [W-1:0] y [16];
    logic [15:0]         after_one, after_zero;
    logic                candidates_valid;

    assign h1_tap = W'(h1);

    // The modulo keeps the select of the unused branch in range at the word ends.
    for (genvar n = 0; n < 16; n++) begin : tap
        logic [2:0] later, now, earlier;

        assign now     = this_word[3*n +: 3];
        assign later   = (n == 15) ? word[2:0] : this_word[(3*n + 3) % 48 +: 3];
        assign earlier = (n == 0) ? before_code : this_word[(3*n + 45) % 48 +: 3];
        assign y[n]    = W'(pre_table[later]) + W'(main_table[now]) + W'(post_table[earlier]);
    end

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            after_one        <= '0;
            after_zero       <= '0;
            candidates_valid <= 1'b0;
        end else begin
            for (int n = 0; n < 16; n++) begin
                after_one[n]  <= (y[n] - h1_tap) > 0;
                after_zero[n] <= (y[n] + h1_tap) > 0;
            end
            candidates_valid <= this_valid & word_valid & before_valid;
        end
    end

    // Decision chain
    logic [15:0] chain;
    logic        last_decision;

    always_comb begin
        logic previous;
        previous = last_decision;
        for (int n = 0; n < 16; n++) begin
            chain[n] = previous ? after_one[n] : after_zero[n];
            previous = chain[n];
        end
    end

    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions       <= '0;
            decisions_valid <= 1'b0;
            last_decision   <= 1'b0;
        end else begin
            decisions       <= chain;
            decisions_valid <= candidates_valid;
            if (candidates_valid) last_decision <= chain[15];
        end
    end

endmodule
