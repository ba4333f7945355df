module prefix_adder #(
    parameter int WIDTH = 8
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    output logic [WIDTH:0]   sum
);

    // Kogge-Stone carries: a ripple adder of the product's width is too slow at the slow corner
    localparam int LEVELS = $clog2(WIDTH);

    logic [WIDTH-1:0] generated, propagated;

    // Each level merges groups twice as long. Group propagates that would reach below bit 0 read zero,
    // which no later level uses.
    always_comb begin
        generated = a & b;
        propagated = a ^ b;
        for (int level = 0; level < LEVELS; level++) begin
            generated = generated | (propagated & (generated << (1 << level)));
            propagated = propagated & (propagated << (1 << level));
        end
    end

    assign sum = {generated[WIDTH-1], a ^ b ^ {generated[WIDTH-2:0], 1'b0}};

endmodule
