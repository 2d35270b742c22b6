// Offset servo of the bench: a successive approximation a comparator, all in step
`timescale 1ps/1ps

// One SAR search a phase on every channel. Each search holds the channel's trim code from the
// code file, idles SETTLE cycles, then makes BITS decisions, one on every falling edge of the
// comparator clock, where the SR latch still holds the decision of the rising edge before.
// A code with bit 6 set takes the sign that trims the offset found in the phase before.
// After a phase the trim codes and found DAC codes are printed for the bench to read back.
module servo_sar #(
    parameter CHANNELS = 8,
    parameter BITS = 9,
    parameter PHASES = 1,
    parameter SETTLE = 1,
    parameter WIDTH = BITS + 6
) (
    input  wire [CHANNELS:0]   in,
    output reg  [WIDTH-1:0]    out0,
    output reg  [WIDTH-1:0]    out1,
    output reg  [WIDTH-1:0]    out2,
    output reg  [WIDTH-1:0]    out3,
    output reg  [WIDTH-1:0]    out4,
    output reg  [WIDTH-1:0]    out5,
    output reg  [WIDTH-1:0]    out6,
    output reg  [WIDTH-1:0]    out7
);

    // One output port a channel, because the d_cosim shim for Icarus passes at most 32 bits a port
    // and a wider one hangs the run.
    reg [8*WIDTH-1:0] state;

    task publish;
        {out7, out6, out5, out4, out3, out2, out1, out0} = state;
    endtask

    reg [6:0] codes [0:PHASES*CHANNELS-1];
    reg [6:0] entry;
    reg [BITS-1:0] probe;
    integer phase, wait_count, channel;
    reg done;

    task start_phase;
        begin
            for (channel = 0; channel < CHANNELS; channel = channel + 1) begin
                entry = codes[phase*CHANNELS + channel];

                // A threshold above the middle of the DAC needs a negative code
                if (entry[6])
                    entry[5] = !state[channel*WIDTH + BITS - 1];
                state[channel*WIDTH + BITS +: 6] = entry[5:0];
                state[channel*WIDTH +: BITS] = {1'b1, {(BITS-1){1'b0}}};
            end
            probe = {1'b1, {(BITS-1){1'b0}}};
            wait_count = SETTLE;
            publish;
        end
    endtask

    initial begin
        $readmemh(`SERVO_CODES, codes);
        state = 0;
        phase = 0;
        done = 0;
        start_phase;
    end

    // The shim starts every input at 0, so the clock's first falling edge comes at time 0.
    always @(negedge in[0]) begin
        if (!done) begin
            if (wait_count > 0) begin
                wait_count = wait_count - 1;
            end else begin
                // OUTP high: the input is above the threshold, so the bit under test goes back to zero
                for (channel = 0; channel < CHANNELS; channel = channel + 1) begin
                    if (in[channel + 1])
                        state[channel*WIDTH +: BITS] = state[channel*WIDTH +: BITS] & ~probe;
                    if (probe != 1)
                        state[channel*WIDTH +: BITS] = state[channel*WIDTH +: BITS] | (probe >> 1);
                end

                publish;

                if (probe == 1) begin
                    for (channel = 0; channel < CHANNELS; channel = channel + 1)
                        $display("servo phase %0d channel %0d trim %0d code %0d", phase, channel,
                                 state[channel*WIDTH + BITS +: 6], state[channel*WIDTH +: BITS]);
                    phase = phase + 1;
                    if (phase == PHASES) begin
                        done = 1;
                        $display("servo done");
                    end else begin
                        start_phase;
                    end
                end else begin
                    probe = probe >> 1;
                end
            end
        end
    end

endmodule
