// Quadrature and duty loops of the two clock buffers. After the detector's toggles are
// cleared, released and checked, one successive approximation sets the fine code F and
// the duty codes of I and Q together, once with CHOP low and once with it high, and the
// loops take the mean of the two codes. A fine search that ends at either end of its
// range moves one coarse cell and starts again from CHOP low. Tracking then swaps CHOP
// at every decision and steps a code only when its last two decisions agree.
module quad_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clki,
    input  logic [3:0] tog,
    input  logic [2:0] det,
    output logic       acquired,
    output logic [1:0] failure,
    output logic       det_fast,
    output logic       detclr,
    output logic       chop,
    output logic [5:0] fine_i,
    output logic [5:0] fine_q,
    output logic [5:0] duty_i,
    output logic [5:0] duty_q,
    output logic [7:0] coarse_i,
    output logic [7:0] coarse_q
);

    // One decision every four words (8 ns), the first one four words after the release.
    // DET comes through two synchronizing flops, so each decision sees the averagers about
    // 4 ns after the code or the chop state changed. The detector holds its averagers while
    // DETCLR is asserted, so nothing needs to settle after a clear.
    localparam int DECISION_WORDS = 4;

    // Toggle latch armed at word 1 after a release and read at word 3. The check falls on
    // the first decision, and a failed check keeps every code where it is.
    localparam int ARM_WORD   = 1;
    localparam int CHECK_WORD = DECISION_WORDS - 1;

    // Failures
    localparam logic [1:0] CELLS_USED_UP     = 2'd1;
    localparam logic [1:0] DUTY_OUT_OF_RANGE = 2'd2;
    localparam logic [1:0] TOGGLES_APART     = 2'd3;

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        RELEASE,
        SEARCH,
        FAILED
    } state_t;

    state_t     state;
    logic       tracking;
    logic [3:0] timer;
    logic [2:0] position;
    logic [5:0] fine, duty_i_code, duty_q_code;
    logic [5:0] fine_first, duty_i_first, duty_q_first;
    logic [2:0] last_asks;
    logic       paired;
    logic [3:0] cells_i, cells_q;

    // Toggle latch
    // It takes the toggles at the first fall of the I clock with ARM high and holds them
    // until ARM drops. ARM rises a word after the release and the word logic reads the
    // latch two words later, so both crossings have at least a word of slack.
    logic       arm, taken;
    logic [3:0] latched;

    assign arm = state == RELEASE && timer >= 4'(ARM_WORD);

    always_ff @(negedge clki or negedge rst_n) begin
        if (!rst_n) begin
            taken   <= 1'b0;
            latched <= '0;
        end else if (!arm) begin
            taken <= 1'b0;
        end else if (!taken) begin
            taken   <= 1'b1;
            latched <= tog;
        end
    end

    logic toggles_in_step;
    assign toggles_in_step = latched == 4'b0000 || latched == 4'b1111;

    // Decisions
    // Each pair's sense inverts under CHOP, so the decisions are turned back here.
    logic [2:0] asks;
    logic       checked, decide;

    assign asks    = det ^ {3{chop}};
    assign checked = state != RELEASE || toggles_in_step;
    assign decide  = (state == RELEASE || state == SEARCH) && timer[1:0] == 2'(DECISION_WORDS - 1) && checked;

    // Search trial and its end
    function automatic logic [5:0] settle(input logic [5:0] code, input logic [2:0] bit_index, input logic keep);
        logic [5:0] result;
        result = code;
        result[bit_index] = keep;
        if (bit_index != 3'd0) result[bit_index - 3'd1] = 1'b1;
        return result;
    endfunction

    function automatic logic at_end(input logic [5:0] code);
        return code == 6'd0 || code == 6'd63;
    endfunction

    function automatic logic [5:0] mean(input logic [5:0] first, input logic [5:0] second);
        return 6'((7'(first) + 7'(second)) >> 1);
    endfunction

    logic [5:0] fine_next, duty_i_next, duty_q_next;

    assign fine_next   = settle(fine, position, asks[0]);
    assign duty_i_next = settle(duty_i_code, position, asks[1]);
    assign duty_q_next = settle(duty_q_code, position, asks[2]);

    // Tracking step
    // Successive decisions alternate the chop state, so the previous one is the other state's.
    logic stepping;
    assign stepping = decide && tracking;

    function automatic logic [5:0] track(input logic [5:0] code, input logic earlier_ask, input logic latest_ask);
        if (earlier_ask && latest_ask && code != 6'd63)        return code + 6'd1;
        else if (!earlier_ask && !latest_ask && code != 6'd0)  return code - 6'd1;
        else                                                   return code;
    endfunction

    // Coarse moves
    // A search at 63 asks for more delay in I. When one buffer has run out of cells in
    // that direction only the other one moves.
    logic toward_i, more_i, fewer_q, more_q, fewer_i;

    assign toward_i = fine_next == 6'd63;
    assign more_i   = cells_i != 4'd8;
    assign fewer_q  = cells_q != 4'd0;
    assign more_q   = cells_q != 4'd8;
    assign fewer_i  = cells_i != 4'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            tracking     <= 1'b0;
            chop         <= 1'b0;
            failure      <= '0;
            timer        <= '0;
            position     <= 3'd5;
            fine         <= 6'd32;
            duty_i_code  <= 6'd32;
            duty_q_code  <= 6'd32;
            fine_first   <= 6'd32;
            duty_i_first <= 6'd32;
            duty_q_first <= 6'd32;
            last_asks    <= '0;
            paired       <= 1'b0;
            cells_i      <= 4'd4;
            cells_q      <= 4'd4;
        end else if (start) begin
            state       <= CLEAR;
            tracking    <= 1'b0;
            chop        <= 1'b0;
            failure     <= '0;
            timer       <= '0;
            position    <= 3'd5;
            fine        <= 6'd32;
            duty_i_code <= 6'd32;
            duty_q_code <= 6'd32;
        end else begin
            timer <= timer + 4'd1;

            case (state)
                CLEAR: begin
                    state <= RELEASE;
                    timer <= '0;
                end

                RELEASE, SEARCH:
                    if (state == RELEASE && timer == 4'(CHECK_WORD) && !toggles_in_step) begin
                        state   <= FAILED;
                        failure <= TOGGLES_APART;
                    end else if (stepping) begin
                        state     <= CLEAR;
                        timer     <= '0;
                        chop      <= !chop;
                        last_asks <= asks;
                        paired    <= 1'b1;
                    end else if (decide) begin
                        state <= SEARCH;
                        if (position != 3'd0) begin
                            position    <= position - 3'd1;
                            fine        <= fine_next;
                            duty_i_code <= duty_i_next;
                            duty_q_code <= duty_q_next;
                        end else begin
                            position    <= 3'd5;
                            timer       <= '0;
                            state       <= CLEAR;
                            fine        <= 6'd32;
                            duty_i_code <= 6'd32;
                            duty_q_code <= 6'd32;

                            if (at_end(duty_i_next) || at_end(duty_q_next)) begin
                                state       <= FAILED;
                                failure     <= DUTY_OUT_OF_RANGE;
                                duty_i_code <= duty_i_next;
                                duty_q_code <= duty_q_next;
                            end else if (at_end(fine_next)) begin
                                chop <= 1'b0;
                                if (toward_i) begin
                                    if (more_i)  cells_i <= cells_i + 4'd1;
                                    if (fewer_q) cells_q <= cells_q - 4'd1;
                                end else begin
                                    if (more_q)  cells_q <= cells_q + 4'd1;
                                    if (fewer_i) cells_i <= cells_i - 4'd1;
                                end
                                if (toward_i ? !more_i && !fewer_q : !more_q && !fewer_i) begin
                                    state   <= FAILED;
                                    failure <= CELLS_USED_UP;
                                end
                            end else if (!chop) begin
                                chop         <= 1'b1;
                                fine_first   <= fine_next;
                                duty_i_first <= duty_i_next;
                                duty_q_first <= duty_q_next;
                            end else begin
                                chop        <= 1'b0;
                                tracking    <= 1'b1;
                                paired      <= 1'b0;
                                fine        <= mean(fine_first, fine_next);
                                duty_i_code <= mean(duty_i_first, duty_i_next);
                                duty_q_code <= mean(duty_q_first, duty_q_next);
                            end
                        end
                    end

                default: timer <= '0;
            endcase

            if (stepping && paired) begin
                fine        <= track(fine, last_asks[0], asks[0]);
                duty_i_code <= track(duty_i_code, last_asks[1], asks[1]);
                duty_q_code <= track(duty_q_code, last_asks[2], asks[2]);
            end
        end
    end

    // Thermometer cells, cell 0 first
    function automatic logic [7:0] thermometer(input logic [3:0] cells);
        return 8'((9'd1 << cells) - 9'd1);
    endfunction

    assign fine_i   = fine;
    assign fine_q   = 6'd63 - fine;
    assign duty_i   = duty_i_code;
    assign duty_q   = duty_q_code;
    assign coarse_i = thermometer(cells_i);
    assign coarse_q = thermometer(cells_q);
    assign detclr   = state == CLEAR;
    assign acquired = tracking;
    assign det_fast = !tracking;

endmodule
