module seq (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        run,
    input  logic        regulator,
    input  logic        channel_changed,
    input  logic        band_override,
    input  logic [3:0]  band_forced,
    input  logic [15:0] regulator_wait,
    input  logic [9:0]  settle,
    input  logic [15:0] lock_timeout,
    input  logic [14:0] target,
    input  logic        lol_clear,

    output logic        search_start,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [3:0]  search_band,
    output logic        kvco_start,
    input  logic        kvco_done,
    input  logic        kvco_fail,
    output logic        count_start,
    input  logic        count_done,
    input  logic [11:0] count,

    input  logic        locked,
    input  logic        loss,
    input  logic        rail,
    input  logic        calibrated,
    input  logic        stuck,

    output logic [2:0]  state,
    output logic [3:0]  band,
    output logic        en,
    output logic        closed,
    output logic        gain_load,
    output logic        trim_clear,
    output logic        lol,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        cal_incomplete
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] KVCO = 3'd2;
    localparam logic [2:0] CENTRE = 3'd3;
    localparam logic [2:0] CLOSED = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] RECOUNT = 3'd6;
    localparam logic [2:0] FAIL = 3'd7;
    // Cycles from loop close by which cal_done rises on every channel (1.09 ms). The longest wait is
    // at the fast corner on a channel just over 1 kHz from an integer, where the fine gain step waits
    // up to 0.71 of a 1 ms residue pass for residues whose shifted code fits.
    localparam logic [17:0] CALIBRATION_BOUND = 18'd163840;

    logic [15:0] regulator_timer;
    logic        regulator_ready;
    logic [15:0] timer;
    logic [17:0] calibration_timer;
    logic [1:0]  failures;
    logic        counting;
    logic        starting;

    // regulator start-up
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            regulator_timer <= '0;
            regulator_ready <= 1'b0;
        end else if (!regulator) begin
            regulator_timer <= '0;
            regulator_ready <= 1'b0;
        end else if (!regulator_ready) begin
            regulator_timer <= regulator_timer + 16'd1;
            if (regulator_timer >= regulator_wait)
                regulator_ready <= 1'b1;
        end
    end

    assign en = regulator;
    assign closed = state == CLOSED || state == LOCKED;
    assign starting = run && regulator_ready;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            band <= 4'd8;
            timer <= '0;
            failures <= '0;
            counting <= 1'b0;
            search_start <= 1'b0;
            kvco_start <= 1'b0;
            count_start <= 1'b0;
            gain_load <= 1'b0;
            trim_clear <= 1'b0;
            lol <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            cal_incomplete <= 1'b0;
            calibration_timer <= '0;
        end else begin
            search_start <= 1'b0;
            kvco_start <= 1'b0;
            count_start <= 1'b0;
            gain_load <= 1'b0;
            trim_clear <= 1'b0;
            if (lol_clear)
                lol <= 1'b0;

            if (!starting || (channel_changed && state != IDLE)) begin
                // a new channel, a stop or the regulator's loss starts again from the top
                state <= IDLE;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
                cal_incomplete <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        failures <= '0;
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                        cal_incomplete <= 1'b0;
                        gain_load <= 1'b1;
                        trim_clear <= 1'b1;
                        if (band_override) begin
                            band <= band_forced;
                            kvco_start <= 1'b1;
                            state <= KVCO;
                        end else begin
                            search_start <= 1'b1;
                            state <= SEARCH;
                        end
                    end
                    SEARCH: begin
                        if (search_done) begin
                            band <= search_band;
                            if (search_fail)
                                state <= FAIL;
                            else begin
                                kvco_start <= 1'b1;
                                state <= KVCO;
                            end
                        end
                    end
                    KVCO: begin
                        timer <= '0;
                        if (kvco_done)
                            state <= kvco_fail ? FAIL : CENTRE;
                    end
                    CENTRE: begin
                        timer <= timer + 16'd1;
                        if (timer >= {6'b0, settle}) begin
                            // the calibration's bound counts from each loop close
                            timer <= '0;
                            calibration_timer <= '0;
                            cal_incomplete <= 1'b0;
                            state <= CLOSED;
                        end
                    end
                    CLOSED, LOCKED: begin
                        timer <= timer + 16'd1;
                        if (calibration_timer != CALIBRATION_BOUND)
                            calibration_timer <= calibration_timer + 18'd1;
                        if (rail)
                            state <= FAIL;
                        else if (state == CLOSED && locked) begin
                            failures <= '0;
                            state <= LOCKED;
                        end else if (state == LOCKED && calibrated && !loss) begin
                            cal_done <= 1'b1;
                            cal_incomplete <= 1'b0;
                        end else if (state == LOCKED && !cal_done && !loss
                                     && (calibration_timer == CALIBRATION_BOUND || stuck)) begin
                            // locked, calibration incomplete: the loop stays closed and LMS and the trim go on
                            cal_incomplete <= 1'b1;
                        end
                        if (!rail && !(state == CLOSED && locked) && ((state == CLOSED && timer >= lock_timeout) || loss)) begin
                            // the first failure steps one band, the second searches again
                            lol <= lol | loss;
                            cal_done <= 1'b0;
                            cal_incomplete <= 1'b0;
                            timer <= '0;
                            counting <= 1'b0;
                            failures <= failures + 2'd1;
                            case (failures)
                                2'd0: state <= band_override ? FAIL : RECOUNT;
                                2'd1: begin
                                    cal_done <= 1'b0;
                                    search_start <= !band_override;
                                    state <= band_override ? FAIL : SEARCH;
                                end
                                default: state <= FAIL;
                            endcase
                        end
                    end
                    RECOUNT: begin
                        // count at the window centre to learn the direction of the error
                        if (!counting) begin
                            timer <= timer + 16'd1;
                            if (timer >= {6'b0, settle}) begin
                                count_start <= 1'b1;
                                counting <= 1'b1;
                            end
                        end else if (count_done) begin
                            counting <= 1'b0;
                            if ({1'b0, count, 4'b0000} < {2'b0, target}) begin
                                if (band == 4'd0) begin
                                    search_start <= 1'b1;
                                    state <= SEARCH;
                                end else begin
                                    band <= band - 4'd1;
                                    kvco_start <= 1'b1;
                                    state <= KVCO;
                                end
                            end else begin
                                if (band == 4'd15) begin
                                    search_start <= 1'b1;
                                    state <= SEARCH;
                                end else begin
                                    band <= band + 4'd1;
                                    kvco_start <= 1'b1;
                                    state <= KVCO;
                                end
                            end
                        end
                    end
                    FAIL: begin
                        cal_done <= 1'b0;
                        cal_incomplete <= 1'b0;
                        cal_fail <= 1'b1;
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
