// servo_sar against three ideal comparators with known thresholds in DAC codes
`timescale 1ps/1ps

module servo_sar_tb;

    localparam BITS = 9;
    localparam WIDTH = BITS + 6;

    reg clock = 1'b1;
    reg [2:0] decision = 3'b000;
    wire [WIDTH-1:0] out0, out1, out2, out3, out4, out5, out6, out7;

    servo_sar #(.CHANNELS(3), .BITS(BITS), .PHASES(2), .SETTLE(1)) dut (
        .in({decision, clock}), .out0(out0), .out1(out1), .out2(out2), .out3(out3),
        .out4(out4), .out5(out5), .out6(out6), .out7(out7)
    );

    // Threshold in tenths of a DAC code at trim code 0, and tenths a trim step; a positive code raises it
    integer base [0:2];
    integer step_tenths;
    integer invert;

    function integer threshold(input integer channel, input [5:0] trim);
        threshold = base[channel] + (trim[5] ? step_tenths * trim[4:0] : -step_tenths * trim[4:0]);
    endfunction

    initial begin
        base[0] = 1003;
        base[1] = 4007;
        base[2] = 2585;
        step_tenths = 30;
        invert = $test$plusargs("invert");
    end

    // The comparators decide on the rising edge and hold until the next one
    always @(posedge clock) begin
        decision[0] <= ((out0[BITS-1:0] * 10 > threshold(0, out0[WIDTH-1:BITS])) ^ invert);
        decision[1] <= ((out1[BITS-1:0] * 10 > threshold(1, out1[WIDTH-1:BITS])) ^ invert);
        decision[2] <= ((out2[BITS-1:0] * 10 > threshold(2, out2[WIDTH-1:BITS])) ^ invert);
    end

    initial begin
        #1000 clock = 1'b0;
        repeat (60) begin
            #250 clock = 1'b1;
            #250 clock = 1'b0;
        end
        $finish;
    end

endmodule
