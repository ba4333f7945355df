`timescale 1ps/1ps

module loop_logic (
    input  logic       clk,
    input  logic       rst_n,
    output logic       p1,
    output logic       p0,
    output logic [9:0] code
);

    // preset words from the run folder: integer, fraction, DTC gain
    logic [23:0] words [0:2];
    logic [1:0]  p;
    logic [23:0] residue;

    initial $readmemh("loop_logic.hex", words);

    accum accumulator (
        .clk(clk),
        .rst_n(rst_n),
        .int_word(words[0][4:0]),
        .frac_word(words[1]),
        .gain(words[2][9:0]),
        .p(p),
        .code(code),
        .residue(residue)
    );

    assign {p1, p0} = p;

endmodule
