module frequency_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        count_clock,
    input  logic [2:0]  prescaler,
    output logic        pre_en,
    output logic        done,
    output logic [11:0] count
);

    localparam int WINDOW = 256;

    // Count clock domain. Its reset ends at no fixed time against the count clock, which can
    // lose the first edge; only differences of the count are used, so that does no harm.
    logic [9:0] edges;
    logic [9:0] edges_gray;
    logic [9:0] edges_next;

    assign edges_next = edges + 10'd1;

    always_ff @(posedge count_clock or negedge rst_n) begin
        if (!rst_n) begin
            edges <= '0;
            edges_gray <= '0;
        end else begin
            edges <= edges_next;
            edges_gray <= edges_next ^ (edges_next >> 1);
        end
    end

    // synchronisers
    logic [9:0] gray_meta, gray_sync;
    logic [2:0] bits_meta, bits_sync;
    logic [9:0] edges_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            bits_meta <= '0;
            bits_sync <= '0;
        end else begin
            gray_meta <= edges_gray;
            gray_sync <= gray_meta;
            bits_meta <= prescaler;
            bits_sync <= bits_meta;
        end
    end

    genvar bit_index;
    assign edges_sync[9] = gray_sync[9];
    for (bit_index = 0; bit_index < 9; bit_index++) begin : gray_to_binary
        assign edges_sync[bit_index] = edges_sync[bit_index + 1] ^ gray_sync[bit_index];
    end

    // window
    typedef enum logic [1:0] {IDLE, BEFORE, WINDOW_OPEN, AFTER} state_t;
    state_t     state;
    logic [8:0] timer;
    logic [9:0] start_edges;
    logic [2:0] start_bits;
    logic [12:0] total;

    // The prescaler's output rises as its state passes from 3 to 4, so the state offset by 4
    // counts the input edges since the last output edge.
    assign total = {edges_sync - start_edges, 3'b000}
                 + 13'(bits_sync ^ 3'd4) - 13'(start_bits ^ 3'd4);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            start_edges <= '0;
            start_bits <= '0;
            pre_en <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else if (abort) begin
            state <= IDLE;
            timer <= '0;
            pre_en <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    timer <= '0;
                    if (start)
                        state <= BEFORE;
                end
                BEFORE: begin
                    timer <= timer + 9'd1;
                    if (timer == 9'd3) begin
                        start_edges <= edges_sync;
                        start_bits <= bits_sync;
                        pre_en <= 1'b1;
                        timer <= '0;
                        state <= WINDOW_OPEN;
                    end
                end
                WINDOW_OPEN: begin
                    timer <= timer + 9'd1;
                    if (timer == 9'(WINDOW - 1)) begin
                        pre_en <= 1'b0;
                        timer <= '0;
                        state <= AFTER;
                    end
                end
                AFTER: begin
                    // the last edges pass the two synchroniser stages
                    timer <= timer + 9'd1;
                    if (timer == 9'd4) begin
                        count <= total[12] ? 12'd0 : (total[11:0]);
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
