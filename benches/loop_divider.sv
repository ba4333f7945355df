`timescale 1ps/1fs

module loop_divider (
    input  logic osc,
    input  logic p1,
    input  logic p0,
    output logic armed
);

    // settings from the run folder: modulus window (ps), output delay (ps), count and modulus at start
    logic [31:0] settings [0:3];
    integer count;
    integer modulus;
    logic [1:0] p_now;
    logic [1:0] p_before;
    realtime changed;

    initial begin
        $readmemh("loop_divider.hex", settings);
        count = settings[2];
        modulus = settings[3];
        p_now = 2'd0;
        p_before = 2'd0;
        changed = 0;
        armed = 1'b0;
    end

    // both bits change in one step; an unknown p before the logic's reset reads as 0, as the reset sets it
    always @(p1, p0) begin
        if ($realtime != changed)
            p_before = p_now;
        p_now = $isunknown({p1, p0}) ? 2'd0 : {p1, p0};
        changed = $realtime;
    end

    // armed spans the count's fourth to second last oscillator periods; a flip-flop outside, clocked by the
    // oscillator itself, turns it into div, high for the last three periods as the chain's stretch stage
    // gives at least, so that div's edges keep the oscillator's timing when ngspice steps back in time after
    // Icarus has moved on
    always @(posedge osc) begin
        count = count + 1;
        if (count == modulus - 4)
            armed = 1'b1;
        if (count == modulus - 1)
            armed = 1'b0;
        if (count >= modulus) begin
            count = 0;
            // the new period takes p as held a window before the output edge, which leaves after the delay
            if ($realtime + settings[1] >= changed + settings[0])
                modulus = 28 + p_now;
            else
                modulus = 28 + p_before;
        end
    end

endmodule
