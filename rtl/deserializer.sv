// Gathers four groups of four codes into a 16-symbol word, symbol 0 first
module deserializer (
    input  logic        sym_clk,
    input  logic        sym_rst_n,
    input  logic        word_clk,
    input  logic [1:0]  word_phase,
    input  logic [11:0] group,
    input  logic        group_valid,
    output logic [47:0] word,
    output logic        word_valid
);

    logic [35:0] gather;
    logic [2:0]  gather_valid;
    logic [47:0] complete;
    logic        complete_valid;

    // Shift in on the symbol clock
    always_ff @(posedge sym_clk or negedge sym_rst_n) begin
        if (!sym_rst_n) begin
            gather         <= '0;
            gather_valid   <= '0;
            complete       <= '0;
            complete_valid <= 1'b0;
        end else begin
            gather       <= {group, gather[35:12]};
            gather_valid <= {group_valid, gather_valid[2:1]};
            if (word_phase == 2'd3) begin
                complete       <= {group, gather};
                complete_valid <= group_valid & (&gather_valid);
            end
        end
    end

    // Hand over to the word clock
    // complete is loaded as word_phase goes 3 to 0, and word_clk rises as it
    // goes 1 to 2, so the word flops see a value that has been stable for 1 ns
    // and stays for another 1 ns.
    always_ff @(posedge word_clk or negedge sym_rst_n) begin
        if (!sym_rst_n) begin
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word       <= complete;
            word_valid <= complete_valid;
        end
    end

endmodule
