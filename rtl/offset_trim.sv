module offset_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    input  logic       locked,
    input  logic       freeze,
    input  logic       sign,
    output logic [7:0] trim,
    output logic       stopped,
    output logic       rail
);

    // each window lets the loop settle after a step, then counts high signs
    localparam int SETTLE = 64;
    localparam int COUNT = 128;
    localparam int WINDOW = SETTLE + COUNT;
    localparam logic [8:0] HALF = 9'd64;
    localparam logic [8:0] FULL = 9'(COUNT);
    // After a gain step the trim rechecks its code and steps where the sign's share lies outside 25 to
    // 75%. The search runs under the coarse gain's sawtooth and can stop a code away from the threshold,
    // at 89% (1.2 ps off at tt, +100 kHz), where the drift watch never moves it.
    localparam logic [8:0] LOW_SHARE = 9'd32;
    localparam logic [8:0] HIGH_SHARE = 9'd96;
    // Drift watch: the stop code's share moved 32 counts (25%) from its share at the stop, or past one
    // half by 16 counts (12.5%). The count's noise is at most 5.7 counts rms, so two windows running
    // that show such a move are drift, not noise.
    localparam logic [8:0] MARGIN = 9'd32;
    localparam logic [8:0] HYSTERESIS = 9'd16;
    // a share held at 0 or 100% shows no drift away from the threshold, so it is probed this rarely
    localparam logic [5:0] PROBE_WINDOWS = 6'd63;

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
    logic [6:0] stride;
    logic       last_up;
    logic [7:0] last_code;
    logic [8:0] last_share;
    logic [8:0] stop_share;
    logic       moved_before;
    logic [5:0] saturated_windows;
    logic       high;
    logic       outside;
    logic       nearer_last;
    logic       crossed;
    logic       moved;
    logic       saturated;
    logic       up;
    logic       fits;
    logic signed [8:0] stepped;
    logic       sign_held;

    function automatic logic [8:0] distance(input logic [8:0] share);
        distance = share > HALF ? share - HALF : HALF - share;
    endfunction

    // The sign arrives half a period before this edge, too late for the window's sums, so it is
    // counted a cycle later; a window's count is shifted by that cycle.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sign_held <= 1'b0;
        else
            sign_held <= sign;

    assign total = ones + 9'(sign_held && timer >= 9'(SETTLE));
    assign high = total > HALF;
    assign outside = total < LOW_SHARE || total > HIGH_SHARE;
    assign nearer_last = distance(last_share) <= distance(total);
    assign crossed = stop_share > HALF ? total + HYSTERESIS < HALF : total > HALF + HYSTERESIS;
    assign moved = crossed || total >= stop_share + MARGIN || stop_share >= total + MARGIN;
    assign saturated = total == '0 || total == FULL;
    assign stopped = state == STOP && !frozen && !freeze;

    // A sign mostly high means the divider is late; a positive code sources current into vcp and
    // moves lock toward negative phase, so a high share steps the code up.
    assign up = high;
    assign stepped = up ? $signed({trim[7], trim}) + 9'sd1 : $signed({trim[7], trim}) - 9'sd1;
    assign fits = stepped <= 9'sd127 && stepped >= -9'sd128;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            timer <= '0;
            ones <= '0;
            trim <= '0;
            stride <= 7'd64;
            last_up <= 1'b0;
            last_code <= '0;
            last_share <= '0;
            stop_share <= '0;
            moved_before <= 1'b0;
            saturated_windows <= '0;
            frozen <= 1'b0;
            rail <= 1'b0;
        end else if (clear) begin
            state <= WAIT;
            timer <= '0;
            ones <= '0;
            trim <= '0;
            stride <= 7'd64;
            moved_before <= 1'b0;
            saturated_windows <= '0;
            rail <= 1'b0;
        end else if (!enable || freeze) begin
            timer <= '0;
            ones <= '0;
            moved_before <= 1'b0;
            saturated_windows <= '0;
            frozen <= freeze;
        end else if (!locked) begin
            // a loss of lock starts the search again once the loop has relocked
            state <= WAIT;
            timer <= '0;
            ones <= '0;
            if (state != WAIT) begin
                trim <= '0;
                rail <= 1'b0;
            end
            stride <= 7'd64;
            moved_before <= 1'b0;
            saturated_windows <= '0;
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
                last_share <= total;
                case (state)
                    COARSE: begin
                        // binary search from code 0: 64, 32, 16, 8, 4, 2 and 1, reaching -127 to 127
                        trim <= up ? trim + 8'(stride) : trim - 8'(stride);
                        last_up <= up;
                        stride <= stride >> 1;
                        if (stride == 7'd1)
                            state <= FINE;
                    end
                    FINE: begin
                        // Stop at the first reversal, so that no limit cycle moves the lock point, on
                        // whichever of the two codes had its share nearer one half: when the step is
                        // coarse against the sign's noise the code after the reversal can leave the
                        // share at 99%, and the LMS pairs then balance on the noise's tail.
                        last_up <= up;
                        if (up != last_up) begin
                            state <= STOP;
                            moved_before <= 1'b0;
                            saturated_windows <= '0;
                            if (nearer_last) begin
                                trim <= last_code;
                                stop_share <= last_share;
                            end else
                                stop_share <= total;
                        end else if (fits) begin
                            trim <= stepped[7:0];
                            rail <= 1'b0;
                        end else begin
                            state <= STOP;
                            rail <= 1'b1;
                            stop_share <= total;
                            moved_before <= 1'b0;
                            saturated_windows <= '0;
                        end
                    end
                    RECHECK: begin
                        // a share inside 25 to 75% needs no step; else single steps, as for drift
                        moved_before <= 1'b0;
                        saturated_windows <= '0;
                        if (!outside) begin
                            state <= STOP;
                            stop_share <= total;
                        end else if (fits) begin
                            last_up <= up;
                            trim <= stepped[7:0];
                            rail <= 1'b0;
                            state <= FINE;
                        end else begin
                            state <= STOP;
                            rail <= 1'b1;
                            stop_share <= total;
                        end
                    end
                    default: begin
                        // Drift after lock: the stop code's share moved in two windows running, or held
                        // at 0 or 100% for 64 windows, resumes single steps. Beyond the range the code
                        // stays and rail rises; the share there becomes the one to watch.
                        moved_before <= moved;
                        saturated_windows <= saturated && !moved ? saturated_windows + 6'd1 : '0;
                        if ((moved && moved_before) || (saturated && !moved && saturated_windows == PROBE_WINDOWS)) begin
                            moved_before <= 1'b0;
                            saturated_windows <= '0;
                            last_up <= up;
                            if (fits) begin
                                trim <= stepped[7:0];
                                rail <= 1'b0;
                                state <= FINE;
                            end else begin
                                rail <= 1'b1;
                                stop_share <= total;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
