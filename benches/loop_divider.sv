`timescale 1ps/1ps

module loop_divider (
    input  logic osc,
    input  logic p1,
    input  logic p0,
    output logic div
);

    // settings from the run folder: modulus window (ps), output delay (ps), count and modulus at start
    logic [31:0] settings [0:3];
    integer count;
    integer modulus;
    logic [1:0] p_now;
    logic [1:0] p_before;
    time changed;

    initial begin
        $readmemh("loop_divider.hex", settings);
        count = settings[2];
        modulus = settings[3];
        p_now = 2'd0;
        p_before = 2'd0;
        changed = 0;
        div = 1'b0;
    end

    // both bits change in one step; an unknown p before the logic's reset reads as 0, as the reset sets it
    always @(p1, p0) begin
        if ($time != changed)
            p_before = p_now;
        p_now = $isunknown({p1, p0}) ? 2'd0 : {p1, p0};
        changed = $time;
    end

    // div is high for the last oscillator period of a count; its falling edge is the detector's
    always @(posedge osc) begin
        count = count + 1;
        if (count == modulus - 1)
            div <= 1'b1;
        if (count >= modulus) begin
            div <= 1'b0;
            count = 0;
            // the new period takes p as held a window before the output edge, which leaves after the delay
            if ($time + settings[1] >= changed + settings[0])
                modulus = 28 + p_now;
            else
                modulus = 28 + p_before;
        end
    end

endmodule
