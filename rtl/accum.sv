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

    localparam int GAIN_BITS = 10 + GAIN_FRACTION;
    localparam int PRODUCT_BITS = 24 + GAIN_BITS;
    localparam int LOW_BITS = GAIN_BITS / 2;

    logic [24:0]             sum;
    logic [4:0]              modulus;
    logic [23:0]             lead;
    logic [23:0]             multiplied;
    logic                    started;
    logic [23+LOW_BITS:0]    low_product;
    logic [23+GAIN_BITS-LOW_BITS:0] high_product;
    logic [PRODUCT_BITS-1:0] product;
    logic [GAIN_BITS-1:0]    saved_gain;
    logic [PRODUCT_BITS:0]   shifted;

    // p3 and p2 are tied high in the divider, so p is the modulus less 28 for moduli 28 to 31

    assign sum = {1'b0, residue} + {1'b0, frac_word};
    assign modulus = int_word + 5'(sum[24]);

    // The divider takes a new modulus for the period after the next div edge, while
    // the DTC code acts on that next edge. So the code is the residue before this
    // addition and the modulus is this addition's carry: both belong to one edge.

    // The product of the residue and the gain takes two cycles: the products with the gain's lower and
    // upper halves are formed on the residue two additions ahead and registered, then added, so a new
    // gain reaches the code a cycle late. In the first cycle after reset the residue ahead is the
    // fraction itself.
    assign multiplied = started ? lead : frac_word;
    assign product = PRODUCT_BITS'(low_product) + (PRODUCT_BITS'(high_product) << LOW_BITS);

    // The same edge one oscillator period earlier is the residue plus one, for the foreground gain
    // step. Shifting an edge lowers the modulus before it and raises the one after it, so the code
    // must fit 10 bits and the modulus after the edge must stay below 32.
    assign shifted = {1'b0, product} + ((PRODUCT_BITS + 1)'(saved_gain) << 24);
    assign shift_fits = !shifted[PRODUCT_BITS] && modulus <= 5'd30;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            lead <= '0;
            started <= 1'b0;
            low_product <= '0;
            high_product <= '0;
            saved_gain <= '0;
            p <= 2'd0;
            code <= '0;
            code_shift <= '0;
        end else begin
            residue <= sum[23:0];
            p <= modulus[1:0];

            started <= 1'b1;
            lead <= residue + {frac_word[22:0], 1'b0};
            low_product <= multiplied * gain[LOW_BITS-1:0];
            high_product <= multiplied * gain[GAIN_BITS-1:LOW_BITS];
            saved_gain <= gain;

            code <= product[PRODUCT_BITS-1:PRODUCT_BITS-10];
            code_shift <= shifted[PRODUCT_BITS-1:PRODUCT_BITS-10];
        end
    end

endmodule
