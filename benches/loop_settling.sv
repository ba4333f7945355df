`timescale 1ps/1fs

// the settling run's logic and behavioural divider in one co-simulation, since Icarus runs once a process
module loop_settling (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osc,
    output logic       p1,
    output logic       p0,
    output logic [9:0] code,
    output logic       armed
);

    loop_logic logic_words (.clk(clk), .rst_n(rst_n), .p1(p1), .p0(p0), .code(code));
    loop_divider divider (.osc(osc), .p1(p1), .p0(p0), .armed(armed));

endmodule
