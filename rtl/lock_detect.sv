module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       reset_event,
    input  logic [3:0] misses_for_loss,
    output logic       lock,
    output logic       loss
);

    localparam int WINDOW = 256;
    localparam int WINDOWS = 4;

    logic [7:0] timer;
    logic [2:0] clean_windows;
    logic [3:0] misses;
    logic [3:0] limit;

    assign limit = (misses_for_loss == 4'd0) ? 4'd1 : misses_for_loss;

    // A miss starts the windows again, so lock follows the last miss by exactly four windows.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            clean_windows <= '0;
            misses <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
        end else if (!enable) begin
            timer <= '0;
            clean_windows <= '0;
            misses <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
        end else begin
            loss <= 1'b0;
            timer <= timer + 8'd1;
            if (!reset_event) begin
                timer <= '0;
                clean_windows <= '0;
            end else if (timer == 8'(WINDOW - 1) && clean_windows != 3'(WINDOWS)) begin
                clean_windows <= clean_windows + 3'd1;
                if (clean_windows == 3'(WINDOWS - 1))
                    lock <= 1'b1;
            end

            // misses while locked are counted over a window and then forgotten
            if (lock) begin
                if (timer == 8'(WINDOW - 1) && reset_event)
                    misses <= '0;
                else if (!reset_event) begin
                    misses <= misses + 4'd1;
                    if (misses + 4'd1 >= limit) begin
                        lock <= 1'b0;
                        loss <= 1'b1;
                        misses <= '0;
                    end
                end
            end
        end
    end

endmodule
