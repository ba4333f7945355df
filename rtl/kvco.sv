module kvco (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [9:0]  settle,
    input  logic [7:0]  reference,
    output logic        count_start,
    input  logic        count_done,
    input  logic [11:0] count,
    output logic [1:0]  hsel,
    output logic [3:0]  icp,
    output logic [7:0]  difference,
    output logic        done,
    output logic        fail
);

    localparam logic [1:0] CENTRE = 2'd0;
    localparam logic [1:0] LOW = 2'd1;
    localparam logic [1:0] HIGH = 2'd2;

    typedef enum logic [2:0] {IDLE, SETTLE, WAIT, SELECT} state_t;
    state_t      state;
    logic [9:0]  timer;
    logic [11:0] low_count;
    logic [3:0]  candidate;
    logic [12:0] product;
    logic [12:0] target;
    logic [12:0] error;
    logic [12:0] best_error;

    // The pump's current is (8 + code) / 16 of its value at code 8, and Icp times KVCO stays
    // constant, so the code brings (8 + code) times the difference nearest 16 times the reference.
    assign target = {1'b0, reference, 4'b0000};
    assign error = (product >= target) ? product - target : target - product;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            low_count <= '0;
            candidate <= '0;
            product <= '0;
            best_error <= '0;
            hsel <= CENTRE;
            icp <= 4'd8;
            difference <= '0;
            count_start <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (abort) begin
            state <= IDLE;
            hsel <= CENTRE;
            count_start <= 1'b0;
            done <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        hsel <= LOW;
                        timer <= '0;
                        fail <= 1'b0;
                        state <= SETTLE;
                    end
                end
                SETTLE: begin
                    timer <= timer + 10'd1;
                    if (timer >= settle) begin
                        count_start <= 1'b1;
                        state <= WAIT;
                    end
                end
                WAIT: begin
                    if (count_done) begin
                        if (hsel == LOW) begin
                            low_count <= count;
                            hsel <= HIGH;
                            timer <= '0;
                            state <= SETTLE;
                        end else begin
                            hsel <= CENTRE;
                            if (count <= low_count || count - low_count > 12'd255) begin
                                fail <= 1'b1;
                                done <= 1'b1;
                                state <= IDLE;
                            end else begin
                                difference <= 8'(count - low_count);
                                product <= {1'b0, count - low_count} << 3;
                                candidate <= 4'd0;
                                best_error <= '1;
                                state <= SELECT;
                            end
                        end
                    end
                end
                SELECT: begin
                    // one code a cycle, the product growing by the difference each step
                    if (error < best_error) begin
                        best_error <= error;
                        icp <= candidate;
                    end
                    product <= product + {5'b00000, difference};
                    candidate <= candidate + 4'd1;
                    if (candidate == 4'd15) begin
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
