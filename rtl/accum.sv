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

    // rows left after a number of levels of three-to-two compression
    function automatic int rows_after(input int levels);
        int rows;
        rows = GAIN_BITS;
        for (int level = 0; level < levels; level++)
            rows = 2 * (rows / 3) + rows % 3;
        return rows;
    endfunction

    function automatic int levels_to_two();
        int levels;
        levels = 0;
        while (rows_after(levels) > 2)
            levels++;
        return levels;
    endfunction

    localparam int LEVELS = levels_to_two();

    logic [24:0]             sum;
    logic [4:0]              modulus;
    logic [23:0]             lead;
    logic [23:0]             multiplied;
    logic                    started;
    logic [PRODUCT_BITS-1:0] tree [LEVELS+1][GAIN_BITS];
    logic [PRODUCT_BITS-1:0] saved_sum, saved_carry;
    logic [GAIN_BITS-1:0]    saved_gain;
    logic [PRODUCT_BITS:0]   product, shift_sum, shift_carry, shift_row;
    logic [PRODUCT_BITS+1:0] shifted;

    // p3 and p2 are tied high in the divider, so p is the modulus less 28 for moduli 28 to 31

    assign sum = {1'b0, residue} + {1'b0, frac_word};
    assign modulus = int_word + 5'(sum[24]);

    // The divider takes a new modulus for the period after the next div edge, while
    // the DTC code acts on that next edge. So the code is the residue before this
    // addition and the modulus is this addition's carry: both belong to one edge.

    // The product of the residue and the gain takes two cycles: a tree of carry-save adders on the
    // residue two additions ahead, registered, then one carry-propagate adder, so a new gain reaches
    // the code a cycle late. In the first cycle after reset the residue ahead is the fraction itself.
    assign multiplied = started ? lead : frac_word;

    // partial products, then levels of three-to-two compression until two rows are left
    always_comb begin
        for (int row = 0; row < GAIN_BITS; row++)
            tree[0][row] = gain[row] ? PRODUCT_BITS'(multiplied) << row : '0;
        for (int level = 0; level < LEVELS; level++) begin
            for (int row = 0; row < GAIN_BITS; row++)
                tree[level + 1][row] = '0;
            for (int group = 0; group < GAIN_BITS / 3; group++)
                if (group < rows_after(level) / 3) begin
                    tree[level + 1][2 * group] = tree[level][3 * group] ^ tree[level][3 * group + 1]
                                                 ^ tree[level][3 * group + 2];
                    tree[level + 1][2 * group + 1] = ((tree[level][3 * group] & tree[level][3 * group + 1])
                                                      | (tree[level][3 * group] & tree[level][3 * group + 2])
                                                      | (tree[level][3 * group + 1] & tree[level][3 * group + 2])) << 1;
                end
            for (int rest = 0; rest < 2; rest++)
                if (rest < rows_after(level) % 3)
                    tree[level + 1][2 * (rows_after(level) / 3) + rest] = tree[level][3 * (rows_after(level) / 3) + rest];
        end
    end

    prefix_adder #(.WIDTH(PRODUCT_BITS)) product_adder (.a(saved_sum), .b(saved_carry), .sum(product));

    // The same edge one oscillator period earlier is the residue plus one, for the foreground gain
    // step: the gain at bit 24 is one more carry-save row. The saved pair can sum to the product plus
    // 2^PRODUCT_BITS, which the product adder's carry shows, so that carry flips the overflow bit.
    // Shifting an edge lowers the modulus before it and raises the one after it, so the code must
    // fit 10 bits and the modulus after the edge must stay below 32.
    assign shift_row = (PRODUCT_BITS + 1)'(saved_gain) << 24;
    assign shift_sum = {1'b0, saved_sum} ^ {1'b0, saved_carry} ^ shift_row;
    assign shift_carry = (({1'b0, saved_sum} & {1'b0, saved_carry}) | ({1'b0, saved_sum} & shift_row)
                          | ({1'b0, saved_carry} & shift_row)) << 1;
    prefix_adder #(.WIDTH(PRODUCT_BITS + 1)) shift_adder (.a(shift_sum), .b(shift_carry), .sum(shifted));

    assign shift_fits = !(shifted[PRODUCT_BITS] ^ product[PRODUCT_BITS]) && modulus <= 5'd30;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            lead <= '0;
            started <= 1'b0;
            saved_sum <= '0;
            saved_carry <= '0;
            saved_gain <= '0;
            p <= 2'd0;
            code <= '0;
            code_shift <= '0;
        end else begin
            residue <= sum[23:0];
            p <= modulus[1:0];

            started <= 1'b1;
            lead <= residue + {frac_word[22:0], 1'b0};
            saved_sum <= tree[LEVELS][0];
            saved_carry <= tree[LEVELS][1];
            saved_gain <= gain;

            code <= product[PRODUCT_BITS-1:PRODUCT_BITS-10];
            code_shift <= shifted[PRODUCT_BITS-1:PRODUCT_BITS-10];
        end
    end

endmodule
