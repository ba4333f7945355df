`timescale 1ps/1ps

module loop_logic (
    input  logic       clk,
    input  logic       rst_n,
    output logic       p1,
    output logic       p0,
    output logic [9:0] code,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic       hold,
    output logic [1:0] hsel,
    output logic       en,
    output logic       pre_en
);

    // preset words from the run folder: integer, fraction, DTC gain, band, pump code
    logic [23:0] words [0:4];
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
    assign band = words[3][3:0];
    assign icp = words[4][3:0];
    assign hold = 1'b0;
    assign hsel = 2'b00;
    assign en = 1'b1;
    assign pre_en = 1'b0;

endmodule
