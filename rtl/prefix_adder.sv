module prefix_adder #(
    parameter int WIDTH = 8
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    output logic [WIDTH:0]   sum
);

    // Kogge-Stone carries: a ripple adder of the product's width is too slow at the slow corner
    localparam int LEVELS = $clog2(WIDTH);

    logic [LEVELS:0][WIDTH-1:0] generate_bits, propagate_bits;

    assign generate_bits[0] = a & b;
    assign propagate_bits[0] = a ^ b;

    for (genvar level = 0; level < LEVELS; level++) begin : prefix
        localparam int SPAN = 1 << level;
        for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : node
            if (bit_index < SPAN) begin : passed
                assign generate_bits[level + 1][bit_index] = generate_bits[level][bit_index];
                assign propagate_bits[level + 1][bit_index] = propagate_bits[level][bit_index];
            end else begin : merged
                assign generate_bits[level + 1][bit_index] = generate_bits[level][bit_index]
                    | (propagate_bits[level][bit_index] & generate_bits[level][bit_index - SPAN]);
                assign propagate_bits[level + 1][bit_index] = propagate_bits[level][bit_index]
                    & propagate_bits[level][bit_index - SPAN];
            end
        end
    end

    assign sum = {generate_bits[LEVELS][WIDTH-1],
                  propagate_bits[0] ^ {generate_bits[LEVELS][WIDTH-2:0], 1'b0}};

endmodule
