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
    output logic [23:0]              residue
);

    logic [24:0]               sum;
    logic [4:0]                modulus;
    logic [33+GAIN_FRACTION:0] product;

    // p3 and p2 are tied high in the divider, so p is the modulus less 28 for moduli 28 to 31

    assign sum = {1'b0, residue} + {1'b0, frac_word};
    assign modulus = int_word + 5'(sum[24]);

    // The divider takes a new modulus for the period after the next div edge, while
    // the DTC code acts on that next edge. So the code is the residue before this
    // addition and the modulus is this addition's carry: both belong to one edge.
    assign product = residue * gain;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            p <= 2'd0;
            code <= '0;
        end else begin
            residue <= sum[23:0];
            p <= modulus[1:0];
            code <= product[33+GAIN_FRACTION:24+GAIN_FRACTION];
        end
    end

endmodule
