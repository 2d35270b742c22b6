// Quadrature loop of the two clock buffers. A successive approximation sets the fine
// code F (I buffer on F, Q buffer on 63 - F) from one detector decision every four
// words, and a search that ends at either end of the range moves one coarse cell
// from one buffer to the other and starts again. Once acquired, F tracks by one step
// a decision. The detector's fast averager is selected until the loop tracks, so each
// search decision sees an average settled from the last step.
module quad_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       det,
    output logic       acquired,
    output logic       failed,
    output logic       det_fast,
    output logic [5:0] fine_i,
    output logic [5:0] fine_q,
    output logic [7:0] coarse_i,
    output logic [7:0] coarse_q
);

    // One decision every four words (8 ns). In the lane top DET comes through two
    // synchronizing flops, so the averagers get about 4 ns of that to follow a code change,
    // about one time constant of the fast averager at the slow corner.
    localparam int DECISION_WORDS = 4;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        TRACK,
        FAILED
    } state_t;

    state_t     state;
    logic [5:0] fine;
    logic [3:0] cells_i, cells_q;
    logic [2:0] position;
    logic [1:0] timer;

    logic decide;
    assign decide = timer == 2'(DECISION_WORDS - 1);

    // Coarse moves
    // DET high asks for more delay in I. When one buffer has run out of cells in
    // that direction only the other one moves.
    logic more_i, fewer_q, more_q, fewer_i;

    assign more_i  = cells_i != 4'd8;
    assign fewer_q = cells_q != 4'd0;
    assign more_q  = cells_q != 4'd8;
    assign fewer_i = cells_i != 4'd0;

    // The decision settles the bit under trial
    logic [5:0] settled;

    always_comb begin
        settled           = fine;
        settled[position] = det;
        if (position != 3'd0) settled[position - 3'd1] = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            fine     <= 6'd32;
            cells_i  <= 4'd4;
            cells_q  <= 4'd4;
            position <= 3'd5;
            timer    <= '0;
        end else if (start) begin
            state    <= SEARCH;
            fine     <= 6'd32;
            position <= 3'd5;
            timer    <= '0;
        end else begin
            if (state == SEARCH || state == TRACK) timer <= timer + 2'd1;

            if (decide) begin
                case (state)
                    SEARCH: begin
                        if (position != 3'd0) begin
                            position <= position - 3'd1;
                            fine     <= settled;
                        end else if (settled == 6'd63) begin
                            position <= 3'd5;
                            fine     <= 6'd32;
                            if (more_i)  cells_i <= cells_i + 4'd1;
                            if (fewer_q) cells_q <= cells_q - 4'd1;
                            if (!more_i && !fewer_q) state <= FAILED;
                        end else if (settled == 6'd0) begin
                            position <= 3'd5;
                            fine     <= 6'd32;
                            if (more_q)  cells_q <= cells_q + 4'd1;
                            if (fewer_i) cells_i <= cells_i - 4'd1;
                            if (!more_q && !fewer_i) state <= FAILED;
                        end else begin
                            fine  <= settled;
                            state <= TRACK;
                        end
                    end

                    TRACK:
                        if (det && fine != 6'd63)       fine <= fine + 6'd1;
                        else if (!det && fine != 6'd0)  fine <= fine - 6'd1;

                    default: ;
                endcase
            end
        end
    end

    // Thermometer cells, cell 0 first
    function automatic logic [7:0] thermometer(input logic [3:0] cells);
        return 8'((9'd1 << cells) - 9'd1);
    endfunction

    assign fine_i   = fine;
    assign fine_q   = 6'd63 - fine;
    assign coarse_i = thermometer(cells_i);
    assign coarse_q = thermometer(cells_q);
    assign acquired = state == TRACK;
    assign failed   = state == FAILED;
    assign det_fast = state != TRACK;

endmodule
