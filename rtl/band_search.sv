module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [14:0] target,
    input  logic [7:0]  reach,
    output logic        count_start,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic [3:0]  band,
    output logic        done,
    output logic        fail
);

    // counts and target carry four fraction bits: N times 1024 is the count of 256 cycles times 16
    typedef enum logic [2:0] {IDLE, MEASURE, WAIT, ZERO, ZERO_WAIT, COMPARE, DECIDE} state_t;
    state_t      state;
    logic [3:0]  kept;
    logic [3:0]  trial_bit;
    logic        have_pass, have_fail;
    logic [15:0] pass_count, fail_count;
    logic [15:0] scaled;
    logic [15:0] pass_error, fail_error, chosen_error;
    logic        pick_fail;

    assign scaled = {count, 4'b0000};

    // band 0 is the highest: a pass means the trial band still reaches the target
    always_comb begin
        pick_fail = have_fail && (fail_error < pass_error);
        chosen_error = pick_fail ? fail_error : pass_error;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            kept <= '0;
            trial_bit <= '0;
            band <= '0;
            have_pass <= 1'b0;
            have_fail <= 1'b0;
            pass_count <= '0;
            fail_count <= '0;
            count_start <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            pass_error <= '0;
            fail_error <= '0;
        end else if (abort) begin
            state <= IDLE;
            count_start <= 1'b0;
            done <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;
            // The errors are registered a cycle ahead of the decision, which compares them. A count
            // taken in ZERO_WAIT reaches them through one more state.
            pass_error <= (pass_count >= {1'b0, target}) ? pass_count - {1'b0, target}
                                                         : {1'b0, target} - pass_count;
            fail_error <= {1'b0, target} - fail_count;
            case (state)
                IDLE: begin
                    if (start) begin
                        kept <= '0;
                        trial_bit <= 4'b1000;
                        band <= 4'b1000;
                        have_pass <= 1'b0;
                        have_fail <= 1'b0;
                        fail <= 1'b0;
                        state <= MEASURE;
                    end
                end
                MEASURE: begin
                    count_start <= 1'b1;
                    state <= WAIT;
                end
                WAIT: begin
                    if (count_done) begin
                        if (scaled >= {1'b0, target}) begin
                            kept <= band;
                            have_pass <= 1'b1;
                            pass_count <= scaled;
                        end else begin
                            have_fail <= 1'b1;
                            fail_count <= scaled;
                        end
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit == 4'b0001)
                            state <= ZERO;
                        else begin
                            band <= ((scaled >= {1'b0, target}) ? band : kept) | (trial_bit >> 1);
                            state <= MEASURE;
                        end
                    end
                end
                ZERO: begin
                    // every trial missed the target, so band 0 has no count yet
                    band <= kept;
                    if (have_pass)
                        state <= DECIDE;
                    else begin
                        count_start <= 1'b1;
                        state <= ZERO_WAIT;
                    end
                end
                ZERO_WAIT: begin
                    if (count_done) begin
                        have_pass <= 1'b1;
                        pass_count <= scaled;
                        state <= COMPARE;
                    end
                end
                COMPARE: state <= DECIDE;
                DECIDE: begin
                    band <= pick_fail ? kept + 4'd1 : kept;
                    fail <= chosen_error > {4'b0000, reach, 4'b0000};
                    done <= 1'b1;
                    state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
