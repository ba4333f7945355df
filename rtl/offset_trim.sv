module offset_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    input  logic       locked,
    input  logic       freeze,
    input  logic       sign,
    output logic [6:0] trim,
    output logic       stopped
);

    // each window lets the loop settle after a step, then counts high signs
    localparam int SETTLE = 128;
    localparam int COUNT = 256;
    localparam int WINDOW = SETTLE + COUNT;
    localparam logic [8:0] HALF = 9'd128;
    // the sign's share outside 10 to 90% of the count
    localparam logic [8:0] LOW_SHARE = 9'd26;
    localparam logic [8:0] HIGH_SHARE = 9'd230;

    localparam logic [1:0] WAIT = 2'd0;
    localparam logic [1:0] COARSE = 2'd1;
    localparam logic [1:0] FINE = 2'd2;
    localparam logic [1:0] STOP = 2'd3;

    logic [1:0] state;
    logic [8:0] timer;
    logic [8:0] ones;
    logic [8:0] total;
    logic [5:0] stride;
    logic       last_up;
    logic       outside_before;
    logic       high;
    logic       outside;
    logic       up;
    logic signed [7:0] stepped;

    assign total = ones + 9'(sign && timer >= 9'(SETTLE));
    assign high = total > HALF;
    assign outside = total < LOW_SHARE || total > HIGH_SHARE;
    assign stopped = state == STOP;

    // A sign mostly high means the divider is late; a positive code sources current into vcp and
    // moves lock toward negative phase, so a high share steps the code up.
    assign up = high;
    assign stepped = up ? $signed({trim[6], trim}) + 8'sd1 : $signed({trim[6], trim}) - 8'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            timer <= '0;
            ones <= '0;
            trim <= '0;
            stride <= 6'd32;
            last_up <= 1'b0;
            outside_before <= 1'b0;
        end else if (clear) begin
            state <= WAIT;
            timer <= '0;
            ones <= '0;
            trim <= '0;
            stride <= 6'd32;
            outside_before <= 1'b0;
        end else if (!enable || freeze) begin
            timer <= '0;
            ones <= '0;
            outside_before <= 1'b0;
        end else if (!locked) begin
            // a loss of lock starts the search again once the loop has relocked
            state <= WAIT;
            timer <= '0;
            ones <= '0;
            if (state != WAIT)
                trim <= '0;
            stride <= 6'd32;
            outside_before <= 1'b0;
        end else if (state == WAIT) begin
            state <= COARSE;
            timer <= '0;
            ones <= '0;
        end else begin
            timer <= timer + 9'd1;
            ones <= total;
            if (timer == 9'(WINDOW - 1)) begin
                timer <= '0;
                ones <= '0;
                case (state)
                    COARSE: begin
                        // binary search from code 0: 32, 16, 8, 4, 2 and 1, reaching -63 to 63
                        trim <= up ? trim + 7'(stride) : trim - 7'(stride);
                        last_up <= up;
                        stride <= stride >> 1;
                        if (stride == 6'd1)
                            state <= FINE;
                    end
                    FINE: begin
                        // stop at the first reversal, so that no limit cycle moves the lock point
                        if (up != last_up)
                            state <= STOP;
                        else if (stepped <= 8'sd63 && stepped >= -8'sd64)
                            trim <= stepped[6:0];
                        else
                            state <= STOP;
                        last_up <= up;
                    end
                    default: begin
                        // drift after lock: two windows outside 10 to 90% resume single steps
                        outside_before <= outside;
                        if (outside && outside_before) begin
                            outside_before <= 1'b0;
                            last_up <= up;
                            if (stepped <= 8'sd63 && stepped >= -8'sd64) begin
                                trim <= stepped[6:0];
                                state <= FINE;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
