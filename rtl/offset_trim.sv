module offset_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    input  logic       locked,
    input  logic       freeze,
    input  logic       sign,
    output logic [6:0] trim,
    output logic       stopped,
    output logic       rail
);

    // each window lets the loop settle after a step, then counts high signs
    localparam int SETTLE = 64;
    localparam int COUNT = 128;
    localparam int WINDOW = SETTLE + COUNT;
    localparam logic [8:0] HALF = 9'd64;
    // the sign's share outside 10 to 90% of the count
    localparam logic [8:0] LOW_SHARE = 9'd13;
    localparam logic [8:0] HIGH_SHARE = 9'd115;

    localparam logic [2:0] WAIT = 3'd0;
    localparam logic [2:0] COARSE = 3'd1;
    localparam logic [2:0] FINE = 3'd2;
    localparam logic [2:0] STOP = 3'd3;
    localparam logic [2:0] RECHECK = 3'd4;

    logic [2:0] state;
    logic       frozen;
    logic [8:0] timer;
    logic [8:0] ones;
    logic [8:0] total;
    logic [5:0] stride;
    logic       last_up;
    logic [6:0] outside_count;
    logic [2:0] patience;
    logic       probe;
    logic       nearer_last;
    logic [6:0] last_code;
    logic [8:0] last_distance;
    logic [8:0] distance;
    logic       high;
    logic       outside;
    logic       up;
    logic signed [7:0] stepped;

    assign nearer_last = last_distance <= distance;
    assign total = ones + 9'(sign && timer >= 9'(SETTLE));
    assign high = total > HALF;
    assign outside = total < LOW_SHARE || total > HIGH_SHARE;
    assign distance = high ? total - HALF : HALF - total;
    assign stopped = state == STOP && !frozen && !freeze;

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
            rail <= 1'b0;
            stride <= 6'd32;
            last_up <= 1'b0;
            outside_count <= '0;
            patience <= '0;
            probe <= 1'b0;
            last_code <= '0;
            last_distance <= '0;
            frozen <= 1'b0;
        end else if (clear) begin
            state <= WAIT;
            timer <= '0;
            ones <= '0;
            trim <= '0;
            rail <= 1'b0;
            stride <= 6'd32;
            outside_count <= '0;
            patience <= '0;
            probe <= 1'b0;
        end else if (!enable || freeze) begin
            timer <= '0;
            ones <= '0;
            outside_count <= '0;
            frozen <= freeze;
        end else if (!locked) begin
            // a loss of lock starts the search again once the loop has relocked
            state <= WAIT;
            timer <= '0;
            ones <= '0;
            if (state != WAIT)
                trim <= '0;
            rail <= 1'b0;
            stride <= 6'd32;
            outside_count <= '0;
            patience <= '0;
            probe <= 1'b0;
        end else if (state == WAIT) begin
            state <= COARSE;
            timer <= '0;
            ones <= '0;
        end else if (frozen) begin
            // the gain step has changed the sawtooth whose median the trim balanced, so it checks again
            frozen <= 1'b0;
            if (state == STOP)
                state <= RECHECK;
        end else begin
            timer <= timer + 9'd1;
            ones <= total;
            if (timer == 9'(WINDOW - 1)) begin
                timer <= '0;
                ones <= '0;
                last_code <= trim;
                last_distance <= distance;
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
                        // Stop at the first reversal, so that no limit cycle moves the lock point, on
                        // whichever of the two codes had its share nearer one half: when the step is
                        // coarse against the sign's noise the code after the reversal can leave the
                        // share at 99%, and the LMS pairs then balance on the noise's tail.
                        probe <= 1'b0;
                        if (up != last_up) begin
                            state <= STOP;
                            if (nearer_last) begin
                                trim <= last_code;
                                rail <= 1'b0;
                            end
                            // A resume that reverses at once, back to its stop code, found no drift: the
                            // next resume waits twice as long. A noiseless sign is always 0 or 100% at
                            // the stop code, so without this the trim would cycle.
                            if (probe && nearer_last) begin
                                if (patience != 3'd5)
                                    patience <= patience + 3'd1;
                            end else if (probe)
                                patience <= '0;
                        end else begin
                            if (probe)
                                patience <= '0;
                            if (stepped <= 8'sd63 && stepped >= -8'sd64) begin
                                trim <= stepped[6:0];
                                rail <= 1'b0;
                            end else begin
                                // a step beyond the range: the code stays at its end
                                state <= STOP;
                                rail <= 1'b1;
                            end
                        end
                        last_up <= up;
                    end
                    RECHECK: begin
                        // a share inside 10 to 90% needs no step; else a probe, as for drift
                        if (!outside)
                            state <= STOP;
                        else if (stepped <= 8'sd63 && stepped >= -8'sd64) begin
                            probe <= 1'b1;
                            last_up <= up;
                            trim <= stepped[6:0];
                            rail <= 1'b0;
                            state <= FINE;
                        end else begin
                            state <= STOP;
                            rail <= 1'b1;
                        end
                    end
                    default: begin
                        // drift after lock: a share outside 10 to 90% for two windows running, or
                        // for 4 to 64 after resumes that found no drift, resumes single steps
                        outside_count <= outside ? outside_count + 7'd1 : 7'd0;
                        if (outside && outside_count + 7'd1 >= 7'd2 << patience) begin
                            outside_count <= '0;
                            last_up <= up;
                            if (stepped <= 8'sd63 && stepped >= -8'sd64) begin
                                    probe <= 1'b1;
                                trim <= stepped[6:0];
                                rail <= 1'b0;
                                state <= FINE;
                            end else
                                rail <= 1'b1;
                        end
                    end
                endcase
            end
        end
    end

endmodule
