// Register block on the word clock, with read data one word after the address
module regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [7:0]   address,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]  write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic         write_enable,
    output logic [31:0]  read_data,

    output logic         mode,
    output logic         taps_override,
    output logic         override_three_taps,
    output logic         prbs_gen_enable,
    output logic         retrain,
    output logic signed [5:0] override_pre,
    output logic signed [5:0] override_main,
    output logic signed [5:0] override_post,
    output logic signed [7:0] override_h1,

    input  logic [3:0]   step,
    input  logic [3:0]   result,
    input  logic         boost,
    input  logic [167:0] trim,
    input  logic [17:0]  det_trim,
    input  logic [5:0]   ctle_offset,
    input  logic [5:0]   fine,
    input  logic [7:0]   coarse_i,
    input  logic [7:0]   coarse_q,
    input  logic [5:0]   duty_i,
    input  logic [5:0]   duty_q,
    input  logic [31:0]  check_bits,
    input  logic [31:0]  check_errors,
    input  logic [31:0]  train_words,
    input  logic signed [5:0] pre,
    input  logic signed [5:0] main,
    input  logic signed [5:0] post,
    input  logic signed [7:0] h1,
    input  logic         three_taps
);

    // Address map
    localparam logic [7:0] CONTROL     = 8'h00;
    localparam logic [7:0] STATUS      = 8'h01;
    localparam logic [7:0] TAPS        = 8'h02;
    localparam logic [7:0] OFFSETS     = 8'h03;
    localparam logic [7:0] QUADRATURE  = 8'h04;
    localparam logic [7:0] CHECK_BITS  = 8'h05;
    localparam logic [7:0] CHECK_ERRS  = 8'h06;
    localparam logic [7:0] TRAIN_TIME  = 8'h07;
    localparam logic [7:0] ACTIVE_TAPS = 8'h08;
    localparam logic [7:0] DUTY        = 8'h09;
    localparam logic [7:0] DET_TRIMS   = 8'h0A;
    localparam logic [7:0] TRIM_BASE   = 8'h20;

    // Writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode                <= 1'b0;
            taps_override       <= 1'b0;
            override_three_taps <= 1'b0;
            prbs_gen_enable     <= 1'b0;
            retrain             <= 1'b0;
            override_pre        <= '0;
            override_main       <= '0;
            override_post       <= '0;
            override_h1         <= '0;
        end else begin
            retrain <= 1'b0;
            if (write_enable && address == CONTROL) begin
                mode                <= write_data[0];
                taps_override       <= write_data[1];
                override_three_taps <= write_data[2];
                prbs_gen_enable     <= write_data[3];
                retrain             <= write_data[4];
            end
            if (write_enable && address == TAPS) begin
                override_pre  <= write_data[5:0];
                override_main <= write_data[13:8];
                override_post <= write_data[21:16];
                override_h1   <= write_data[31:24];
            end
        end
    end

    // Read mux
    logic [31:0] selected;

    always_comb begin
        selected = '0;
        case (address)
            CONTROL:     selected = {28'd0, prbs_gen_enable, override_three_taps, taps_override, mode};
            STATUS:      selected = {24'd0, result, step};
            TAPS:        selected = {override_h1, 2'd0, override_post, 2'd0, override_main, 2'd0, override_pre};
            OFFSETS:     selected = {15'd0, boost, 2'd0, det_trim[5:0], 2'd0, ctle_offset};
            QUADRATURE:  selected = {8'd0, coarse_q, coarse_i, 2'd0, fine};
            CHECK_BITS:  selected = check_bits;
            CHECK_ERRS:  selected = check_errors;
            TRAIN_TIME:  selected = train_words;
            ACTIVE_TAPS: selected = {h1, 1'b0, three_taps, post, 2'd0, main, 2'd0, pre};
            DUTY:        selected = {18'd0, duty_q, 2'd0, duty_i};
            DET_TRIMS:   selected = {10'd0, det_trim[17:12], 2'd0, det_trim[11:6], 2'd0, det_trim[5:0]};
            default:
                if (address >= TRIM_BASE && address < TRIM_BASE + 8'd28)
                    selected = {26'd0, trim[6 * (address - TRIM_BASE) +: 6]};
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) read_data <= '0;
        else        read_data <= selected;
    end

endmodule
