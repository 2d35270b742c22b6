// Training sequencer. From reset it trims the comparators, the detector comparators
// and the CTLE offset, acquires quadrature, applies the mode's presets and checks
// 1024 bits of PRBS7 from the partner, each step with its own time-out. A retrain
// starts again from step 1, and a mode change reruns everything from the CTLE offset
// on with the new boost, waiting for step 3 when it comes during the trims.
module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic        retrain,
    input  logic        trim_busy,
    input  logic        quad_acquired,
    input  logic [1:0]  quad_failure,
    input  logic [47:0] codes,
    input  logic        codes_valid,
    input  logic        prbs_locked,
    input  logic        prbs_lock_lost,
    input  logic        prbs_pass,
    input  logic [31:0] prbs_bits,
    input  logic [31:0] prbs_errors,
    output logic        start_comparators,
    output logic        start_detector,
    output logic        start_ctle,
    output logic        start_quad,
    output logic        applied_mode,
    output logic        partner_idle_req,
    output logic        partner_prbs_req,
    output logic        prbs_check_enable,
    output logic [3:0]  step,
    output logic [3:0]  result,
    output logic [31:0] check_bits,
    output logic [31:0] check_errors,
    output logic [31:0] train_words
);

    // Steps and results as seen in the status register
    localparam logic [3:0] STEP_COMPARATORS = 4'd1;
    localparam logic [3:0] STEP_DETECTOR    = 4'd2;
    localparam logic [3:0] STEP_CTLE        = 4'd3;
    localparam logic [3:0] STEP_QUAD        = 4'd4;
    localparam logic [3:0] STEP_PRESETS     = 4'd5;
    localparam logic [3:0] STEP_PRBS        = 4'd6;
    localparam logic [3:0] STEP_TRAINED     = 4'd7;

    localparam logic [3:0] RUNNING          = 4'd0;
    localparam logic [3:0] PASSED           = 4'd1;
    localparam logic [3:0] TIMED_OUT        = 4'd2;
    localparam logic [3:0] CALIBRATION_FAIL = 4'd3;
    localparam logic [3:0] PARTNER_TIMEOUT  = 4'd4;
    localparam logic [3:0] CHECK_FAIL       = 4'd5;
    localparam logic [3:0] DUTY_RANGE       = 4'd6;
    localparam logic [3:0] TOGGLE_MISMATCH  = 4'd7;

    // Waits and time-outs in words (2 ns)
    localparam int COMPARATOR_LIMIT = 4096;
    localparam int DETECTOR_LIMIT   = 1024;
    localparam int BOOST_WAIT       = 512;
    localparam int PARTNER_WAIT     = 256;
    localparam int PARTNER_LIMIT    = 4096;
    localparam int CTLE_LIMIT       = 1024;
    localparam int QUAD_LIMIT       = 4096;
    localparam int PRESET_WAIT      = 32;
    localparam int CHECK_LIMIT      = 256;
    localparam int IDLE_WORDS       = 64;
    localparam int SYNC_BITS        = 64;
    localparam int CHECK_BITS       = 1024;

    typedef enum logic [3:0] {
        COMPARATOR_TRIM,
        DETECTOR_TRIM,
        BOOST_SETTLE,
        IDLE_REQUEST,
        IDLE_SEEK,
        CTLE_TRIM,
        QUAD_ACQUIRE,
        PRESETS,
        PRBS_REQUEST,
        PRBS_SYNC,
        PRBS_CHECK,
        TRAINED,
        FAILED
    } state_t;

    state_t      state;
    logic        started;
    logic [12:0] timer;
    logic [6:0]  quiet_words;
    logic [2:0]  quiet_low, quiet_high;

    logic [3:0] failed_step;

    // Step of each state
    always_comb begin
        case (state)
            COMPARATOR_TRIM:                          step = STEP_COMPARATORS;
            DETECTOR_TRIM:                            step = STEP_DETECTOR;
            BOOST_SETTLE, IDLE_REQUEST, IDLE_SEEK,
            CTLE_TRIM:                                step = STEP_CTLE;
            QUAD_ACQUIRE:                             step = STEP_QUAD;
            PRESETS:                                  step = STEP_PRESETS;
            PRBS_REQUEST, PRBS_SYNC, PRBS_CHECK:      step = STEP_PRBS;
            TRAINED:                                  step = STEP_TRAINED;
            default:                                  step = failed_step;
        endcase
    end

    // Quiet line
    // The partner counts as idle once every code of IDLE_WORDS words in a row lies
    // within two codes. Live data at the designed main cursor spans at least four.
    // The lowest and highest code come from the set of codes present, because a
    // chain of 16 compares misses the word clock at the slow corner.
    logic [7:0] present;
    logic [2:0] word_low, word_high;

    always_comb begin
        present = '0;
        for (int n = 0; n < 16; n++)
            present[codes[3 * n +: 3]] = 1'b1;

        word_low  = 3'd7;
        word_high = 3'd0;
        for (int v = 7; v >= 0; v--)
            if (present[v]) word_low = 3'(v);
        for (int v = 0; v < 8; v++)
            if (present[v]) word_high = 3'(v);
    end

    logic [2:0] span_low, span_high;
    assign span_low  = quiet_words == 0 || word_low < quiet_low   ? word_low  : quiet_low;
    assign span_high = quiet_words == 0 || word_high > quiet_high ? word_high : quiet_high;

    logic quiet;
    assign quiet = quiet_words == 7'(IDLE_WORDS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet_words <= '0;
            quiet_low   <= '0;
            quiet_high  <= '0;
        end else if (state != IDLE_SEEK) begin
            quiet_words <= '0;
        end else if (codes_valid && !quiet) begin
            if (span_high - span_low <= 3'd2) begin
                quiet_words <= quiet_words + 7'd1;
                quiet_low   <= span_low;
                quiet_high  <= span_high;
            end else if (word_high - word_low <= 3'd2) begin
                quiet_words <= 7'd1;
                quiet_low   <= word_low;
                quiet_high  <= word_high;
            end else begin
                quiet_words <= '0;
            end
        end
    end

    // Sequencer
    logic expired;

    always_comb begin
        case (state)
            COMPARATOR_TRIM: expired = timer == 13'(COMPARATOR_LIMIT - 1);
            DETECTOR_TRIM:   expired = timer == 13'(DETECTOR_LIMIT - 1);
            IDLE_SEEK:       expired = timer == 13'(PARTNER_LIMIT - 1);
            CTLE_TRIM:       expired = timer == 13'(CTLE_LIMIT - 1);
            QUAD_ACQUIRE:    expired = timer == 13'(QUAD_LIMIT - 1);
            PRBS_SYNC:       expired = timer == 13'(PARTNER_LIMIT - 1);
            PRBS_CHECK:      expired = timer == 13'(CHECK_LIMIT - 1);
            default:         expired = 1'b0;
        endcase
    end

    logic   checker_restart;
    logic   leave, restart, restart_checker, latch_check;
    state_t next;
    logic [3:0] outcome;

    always_comb begin
        leave           = 1'b0;
        restart         = 1'b0;
        restart_checker = 1'b0;
        latch_check     = 1'b0;
        next            = state;
        outcome         = RUNNING;

        case (state)
            COMPARATOR_TRIM:
                if (started && !trim_busy) begin
                    leave = 1'b1;
                    next  = DETECTOR_TRIM;
                end

            DETECTOR_TRIM:
                if (started && !trim_busy) begin
                    leave = 1'b1;
                    next  = BOOST_SETTLE;
                end

            BOOST_SETTLE:
                if (timer == 13'(BOOST_WAIT - 1)) begin
                    leave = 1'b1;
                    next  = IDLE_REQUEST;
                end

            IDLE_REQUEST:
                if (timer == 13'(PARTNER_WAIT - 1)) begin
                    leave = 1'b1;
                    next  = IDLE_SEEK;
                end

            IDLE_SEEK:
                if (quiet) begin
                    leave = 1'b1;
                    next  = CTLE_TRIM;
                end

            CTLE_TRIM:
                if (started && !trim_busy) begin
                    leave = 1'b1;
                    next  = QUAD_ACQUIRE;
                end

            QUAD_ACQUIRE:
                if (started && quad_acquired) begin
                    leave = 1'b1;
                    next  = PRESETS;
                end else if (started) begin
                    case (quad_failure)
                        2'd1:    outcome = CALIBRATION_FAIL;
                        2'd2:    outcome = DUTY_RANGE;
                        2'd3:    outcome = TOGGLE_MISMATCH;
                        default: ;
                    endcase
                end

            PRESETS:
                if (timer == 13'(PRESET_WAIT - 1)) begin
                    leave = 1'b1;
                    next  = PRBS_REQUEST;
                end

            PRBS_REQUEST:
                if (timer == 13'(PARTNER_WAIT - 1)) begin
                    leave = 1'b1;
                    next  = PRBS_SYNC;
                end

            // The checker restarts on any error until SYNC_BITS clean bits show
            // that the partner sends PRBS7, and the counted check starts afresh.
            PRBS_SYNC:
                if (!checker_restart) begin
                    if (prbs_lock_lost || prbs_errors != 0) begin
                        restart_checker = 1'b1;
                    end else if (prbs_locked && prbs_bits >= 32'(SYNC_BITS)) begin
                        restart_checker = 1'b1;
                        leave = 1'b1;
                        next  = PRBS_CHECK;
                    end
                end

            PRBS_CHECK:
                if (!checker_restart && prbs_bits >= 32'(CHECK_BITS)) begin
                    latch_check = 1'b1;
                    if (prbs_pass) begin
                        leave   = 1'b1;
                        next    = TRAINED;
                        outcome = PASSED;
                    end else begin
                        outcome = CHECK_FAIL;
                    end
                end

            default: ;
        endcase

        if (outcome == RUNNING && expired)
            outcome = state == IDLE_SEEK || state == PRBS_SYNC ? PARTNER_TIMEOUT : TIMED_OUT;

        if (outcome != RUNNING && outcome != PASSED) begin
            leave = 1'b1;
            next  = FAILED;
        end

        // A mode change from the CTLE step on, and a retrain, restart the sequence
        if (retrain) begin
            leave   = 1'b1;
            restart = 1'b1;
            next    = COMPARATOR_TRIM;
            outcome = RUNNING;
        end else if (mode != applied_mode && state != COMPARATOR_TRIM && state != DETECTOR_TRIM
                     && !(state == FAILED && failed_step < STEP_CTLE)) begin
            leave   = 1'b1;
            restart = 1'b1;
            next    = BOOST_SETTLE;
            outcome = RUNNING;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= COMPARATOR_TRIM;
            started           <= 1'b0;
            timer             <= '0;
            applied_mode      <= 1'b0;
            failed_step       <= '0;
            result            <= RUNNING;
            checker_restart   <= 1'b0;
            check_bits        <= '0;
            check_errors      <= '0;
            train_words       <= '0;
        end else begin
            checker_restart <= restart_checker;

            if (latch_check) begin
                check_bits   <= prbs_bits;
                check_errors <= prbs_errors;
            end

            if (leave && next == FAILED) failed_step <= step;

            if (leave) begin
                state   <= next;
                started <= 1'b0;
                timer   <= '0;
                if (next == BOOST_SETTLE) applied_mode <= mode;
            end else begin
                started <= 1'b1;
                if (state != TRAINED && state != FAILED) timer <= timer + 13'd1;
            end

            if (outcome != RUNNING || leave && next == FAILED) result <= outcome;
            else if (leave) result <= RUNNING;

            // Training time runs from reset, a retrain or a mode change
            if (restart)
                train_words <= '0;
            else if (state != TRAINED && state != FAILED)
                train_words <= train_words + 32'd1;
        end
    end

    // Step starts and partner requests
    assign start_comparators = state == COMPARATOR_TRIM && !started;
    assign start_detector    = state == DETECTOR_TRIM && !started;
    assign start_ctle        = state == CTLE_TRIM && !started;
    assign start_quad        = state == QUAD_ACQUIRE && !started;

    assign partner_idle_req  = state == IDLE_REQUEST || state == IDLE_SEEK || state == CTLE_TRIM;
    assign partner_prbs_req  = state == PRBS_REQUEST || state == PRBS_SYNC || state == PRBS_CHECK;
    assign prbs_check_enable = (state == PRBS_SYNC || state == PRBS_CHECK) && !checker_restart;

endmodule
