module accum_check;

    parameter int GAIN_FRACTION = 4;
    localparam int GAIN_BITS = 10 + GAIN_FRACTION;

    logic                 clk = 1'b0;
    logic                 rst_n = 1'b0;
    logic [23:0]          frac_word;
    logic [GAIN_BITS-1:0] gain = '0;
    logic [1:0]           p;
    logic [9:0]           code, code_shift;
    logic [23:0]          residue;
    logic                 shift_fits;

    accum #(.GAIN_FRACTION(GAIN_FRACTION)) dut (
        .clk(clk), .rst_n(rst_n), .int_word(5'd29), .frac_word(frac_word), .gain(gain),
        .p(p), .code(code), .residue(residue), .code_shift(code_shift), .shift_fits(shift_fits)
    );

    // the residue after each edge and the gain held through each cycle
    logic [23:0]          residues [0:4095];
    logic [GAIN_BITS-1:0] gains [0:4095];
    int                   seed, cycles, errors, changes;
    logic [63:0]          product, shifted;
    logic [24:0]          sum;
    logic                 fits;

    always #5 clk = !clk;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 2000;
        if (!$value$plusargs("changes=%d", changes)) changes = 1;
        // the seeded call only starts the sequence; its own value is small
        frac_word = $urandom(seed);
        frac_word = $urandom;
        gain = $urandom;
        errors = 0;
        residues[0] = '0;
        #12 rst_n = 1'b1;
        for (int edge_index = 1; edge_index < cycles; edge_index++) begin
            gains[edge_index - 1] = gain;
            @(posedge clk);
            residues[edge_index] = residues[edge_index - 1] + frac_word;
            @(negedge clk);
            if (residue != residues[edge_index]) begin
                $display("cycle %0d: residue %0d, expected %0d", edge_index, residue, residues[edge_index]);
                errors++;
            end
            if (edge_index >= 2) begin
                product = 64'(residues[edge_index - 1]) * 64'(gains[edge_index - 2]);
                shifted = product + (64'(gains[edge_index - 2]) << 24);
                if (code != 10'(product >> (24 + GAIN_FRACTION)) || code_shift != 10'(shifted >> (24 + GAIN_FRACTION))) begin
                    $display("cycle %0d: code %0d and %0d, expected %0d and %0d", edge_index, code, code_shift,
                             10'(product >> (24 + GAIN_FRACTION)), 10'(shifted >> (24 + GAIN_FRACTION)));
                    errors++;
                end
                shifted = 64'(residues[edge_index]) * 64'(gains[edge_index - 1]) + (64'(gains[edge_index - 1]) << 24);
                sum = {1'b0, residues[edge_index]} + {1'b0, frac_word};
                fits = shifted < (64'd1 << (34 + GAIN_FRACTION)) && 5'd29 + 5'(sum[24]) <= 5'd30;
                if (shift_fits != fits) begin
                    $display("cycle %0d: shift_fits %0d, expected %0d", edge_index, shift_fits, fits);
                    errors++;
                end
            end else if (code != '0) begin
                $display("cycle %0d: code %0d after reset", edge_index, code);
                errors++;
            end
            // a new gain in some cycles, as LMS steps it
            if (changes != 0 && $urandom % 3 == 0)
                gain = $urandom;
        end
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
