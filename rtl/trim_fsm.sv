// Foreground trim of the 28 data comparators, the three detector comparators and the
// CTLE offset DAC. Each code is a successive approximation over six sign-magnitude bits,
// sign first, with a majority of 16 votes a trial, and two more trials then pick the
// code on either side of the null whose votes split more evenly. The data comparators
// go one index at a time in all four slices, with HOLD parking the T/H and CAL tying
// each comparator to its own reference. The detector comparators are trimmed side by
// side under DETCAL, and the CTLE trim votes on the four 0 mV
// comparators with the line idle. A start always begins its job afresh, ending
// any job that still runs, so a retrain trims again from the first comparator.
module trim_fsm (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start_comparators,
    input  logic         start_detector,
    input  logic         start_ctle,
    input  logic [27:0]  raw,
    input  logic [2:0]   det,
    output logic         busy,
    output logic         hold,
    output logic [27:0]  cal,
    output logic [167:0] trim,
    output logic         detcal,
    output logic [17:0]  det_trim,
    output logic [5:0]   ctle_offset
);

    // Each trial waits SETTLE words after the code changes, then takes one vote a word
    localparam int SETTLE    = 8;
    localparam int DECISIONS = 16;
    localparam int TRIAL     = SETTLE + DECISIONS;

    typedef enum logic [1:0] {
        NONE,
        COMPARATORS,
        DETECTOR,
        CTLE
    } job_t;

    typedef enum logic [1:0] {
        SEARCH,
        AT_CODE,
        BEYOND
    } stage_t;

    job_t       job;
    stage_t     stage;
    logic [2:0] index;
    logic [2:0] position;
    logic [4:0] count;
    logic [4:0] votes [4];
    logic [6:0] ctle_votes;
    logic [5:0] codes [28];
    logic [5:0] det_codes [3];
    logic [5:0] ctle_code;

    assign busy = job != NONE;

    // Votes of this word
    logic [3:0] vote_bits;
    logic [2:0] ctle_bits;
    logic [4:0] votes_next [4];
    logic [6:0] ctle_votes_next;

    assign ctle_bits       = 3'(raw[3]) + 3'(raw[10]) + 3'(raw[17]) + 3'(raw[24]);
    assign ctle_votes_next = ctle_votes + 7'(ctle_bits);

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            vote_bits[k]  = job == DETECTOR && k < 3 ? det[k] : raw[7 * k + int'(index)];
            votes_next[k] = votes[k] + 5'(vote_bits[k]);
        end
    end

    logic voting, last;
    assign voting = count >= 5'(SETTLE);
    assign last   = count == 5'(TRIAL - 1);

    // Trial results
    // A one means the input sits above the switching point, which the sign bit
    // corrects in every job. The CTLE trial has four times the votes.
    logic [3:0] majority;
    logic [5:0] distance [4];

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            if (job == CTLE) begin
                majority[k] = ctle_votes_next > 7'(2 * DECISIONS);
                distance[k] = majority[k] ? 6'(ctle_votes_next - 7'(2 * DECISIONS)) : 6'(7'(2 * DECISIONS) - ctle_votes_next);
            end else begin
                majority[k] = votes_next[k] > 5'(DECISIONS / 2);
                distance[k] = majority[k] ? 6'(votes_next[k] - 5'(DECISIONS / 2)) : 6'(5'(DECISIONS / 2) - votes_next[k]);
            end
        end
    end

    // A magnitude bit stays while the vote keeps the sign, so the search ends
    // short of the null. The last trial steps one past it.
    function automatic logic [5:0] settle_bit(input logic [5:0] code, input logic [2:0] bit_index, input logic vote);
        logic [5:0] result;
        result = code;
        if (bit_index == 3'd5) result[5] = vote;
        else                   result[bit_index] = vote == code[5];
        if (bit_index != 3'd0) result[bit_index - 3'd1] = 1'b1;
        return result;
    endfunction

    function automatic logic [5:0] step_beyond(input logic [5:0] code);
        return code[4:0] == 5'd31 ? code : {code[5], code[4:0] + 5'd1};
    endfunction

    function automatic logic [5:0] step_back(input logic [5:0] code);
        return {code[5], code[4:0] - 5'd1};
    endfunction

    // One code a slot: the four slices' comparators, a detector comparator in each of
    // slots 0 to 2, or the CTLE in slot 0
    logic [5:0] slot_code [4];
    logic [5:0] at_distance [4];
    logic [3:0] stepped;
    logic [5:0] next_code [4];

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            case (job)
                DETECTOR: slot_code[k] = k < 3 ? det_codes[k] : '0;
                CTLE:     slot_code[k] = ctle_code;
                default:  slot_code[k] = codes[7 * k + int'(index)];
            endcase

            case (stage)
                SEARCH:  next_code[k] = settle_bit(slot_code[k], position, majority[k]);
                AT_CODE: next_code[k] = step_beyond(slot_code[k]);
                default: next_code[k] = stepped[k] && distance[k] >= at_distance[k] ? step_back(slot_code[k]) : slot_code[k];
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            job        <= NONE;
            stage      <= SEARCH;
            index      <= '0;
            position   <= 3'd5;
            count      <= '0;
            ctle_votes <= '0;
            ctle_code  <= '0;
            stepped    <= '0;
            for (int k = 0; k < 4; k++) begin
                votes[k]       <= '0;
                at_distance[k] <= '0;
            end
            for (int n = 0; n < 28; n++) codes[n] <= '0;
            for (int n = 0; n < 3; n++)  det_codes[n] <= '0;
        end else if (job == NONE || start_comparators || start_detector || start_ctle) begin
            stage      <= SEARCH;
            index      <= '0;
            position   <= 3'd5;
            count      <= '0;
            ctle_votes <= '0;
            for (int k = 0; k < 4; k++) votes[k] <= '0;

            // A job starts every code from zero, which is its sign trial
            if (start_comparators) begin
                job <= COMPARATORS;
                for (int n = 0; n < 28; n++) codes[n] <= '0;
            end else if (start_detector) begin
                job <= DETECTOR;
                for (int n = 0; n < 3; n++) det_codes[n] <= '0;
            end else if (start_ctle) begin
                job       <= CTLE;
                ctle_code <= '0;
            end
        end else if (!last) begin
            count <= count + 5'd1;
            if (voting) begin
                for (int k = 0; k < 4; k++) votes[k] <= votes_next[k];
                ctle_votes <= ctle_votes_next;
            end
        end else begin
            count      <= '0;
            ctle_votes <= '0;
            for (int k = 0; k < 4; k++) votes[k] <= '0;

            case (job)
                DETECTOR:
                    for (int k = 0; k < 3; k++) det_codes[k] <= next_code[k];
                CTLE:     ctle_code <= next_code[0];
                default:
                    for (int k = 0; k < 4; k++) codes[7 * k + int'(index)] <= next_code[k];
            endcase

            // Next trial, next comparator or done
            case (stage)
                SEARCH:
                    if (position != 3'd0) begin
                        position <= position - 3'd1;
                    end else begin
                        stage <= AT_CODE;
                    end

                AT_CODE: begin
                    stage <= BEYOND;
                    for (int k = 0; k < 4; k++) begin
                        at_distance[k] <= distance[k];
                        stepped[k]     <= slot_code[k][4:0] != 5'd31;
                    end
                end

                default: begin
                    stage    <= SEARCH;
                    position <= 3'd5;
                    if (job == COMPARATORS && index != 3'd6) index <= index + 3'd1;
                    else                                     job   <= NONE;
                end
            endcase
        end
    end

    // Outputs
    assign hold   = job == COMPARATORS;
    assign detcal = job == DETECTOR;

    always_comb begin
        for (int k = 0; k < 4; k++)
            for (int j = 0; j < 7; j++) begin
                cal[7 * k + j]             = job == COMPARATORS && index == 3'(j);
                trim[6 * (7 * k + j) +: 6] = codes[7 * k + j];
            end
    end

    assign det_trim    = {det_codes[2], det_codes[1], det_codes[0]};
    assign ctle_offset = ctle_code;

endmodule
