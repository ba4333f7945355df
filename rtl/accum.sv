module accum #(
    parameter int GAIN_FRACTION = 0
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic [4:0]               int_word,
    input  logic [23:0]              frac_word,
    input  logic [9+GAIN_FRACTION:0] gain,
    output logic [1:0]               p,
    output logic [9:0]               code,
    output logic [23:0]              residue,
    output logic [9:0]               code_shift,
    output logic                     shift_fits
);

    logic [24:0]               sum;
    logic [4:0]                modulus;
    logic [33+GAIN_FRACTION:0] product;
    logic [34+GAIN_FRACTION:0] shifted;

    // p3 and p2 are tied high in the divider, so p is the modulus less 28 for moduli 28 to 31

    assign sum = {1'b0, residue} + {1'b0, frac_word};
    assign modulus = int_word + 5'(sum[24]);

    // The divider takes a new modulus for the period after the next div edge, while
    // the DTC code acts on that next edge. So the code is the residue before this
    // addition and the modulus is this addition's carry: both belong to one edge.
    assign product = residue * gain;

    // the same edge one oscillator period earlier: residue plus one, for the foreground gain step
    assign shifted = {1'b0, product} + {1'b0, gain, 24'b0};

    // Shifting an edge lowers the modulus before it and raises the one after it, so the code
    // must fit 10 bits and the modulus after the edge must stay below 32.
    assign shift_fits = !shifted[34+GAIN_FRACTION] && modulus <= 5'd30;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            p <= 2'd0;
            code <= '0;
            code_shift <= '0;
        end else begin
            residue <= sum[23:0];
            p <= modulus[1:0];
            code <= product[33+GAIN_FRACTION:24+GAIN_FRACTION];
            code_shift <= shifted[33+GAIN_FRACTION:24+GAIN_FRACTION];
        end
    end

endmodule
