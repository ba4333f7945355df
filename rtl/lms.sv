module lms #(
    parameter int FRACTION = 4
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                load,
    input  logic [9:0]          preset,
    input  logic                enable,
    input  logic                sign,
    input  logic                wrap,
    input  logic                rise,
    input  logic                fractional,
    input  logic                integer_channel,
    input  logic                slow_residue,
    input  logic [4:0]          interval,
    input  logic [3:0]          step,
    input  logic                start,
    input  logic                locked,
    input  logic                shifted,
    output logic [9+FRACTION:0] gain,
    output logic                rail,
    output logic                foreground,
    output logic                request,
    output logic                fine,
    output logic                stuck
);

    localparam logic [9+FRACTION:0] TOP = '1;

    // the gain after a step, held at its rails, with the rail flag on top
    function automatic logic [10+FRACTION:0] stepped(input logic down, input logic [10+FRACTION:0] below,
                                                     input logic [10+FRACTION:0] above);
        if (down)
            return below[10+FRACTION] ? {1'b1, {(10 + FRACTION){1'b0}}}
                                      : {below[9+FRACTION:0] == '0, below[9+FRACTION:0]};
        return above[10+FRACTION] ? {1'b1, TOP} : {above[9+FRACTION:0] == TOP, above[9+FRACTION:0]};
    endfunction

    // foreground gain step: a coarse run from loop close, before lock, and a fine run once the
    // trim has stopped; then the background LMS, one step an epoch. An integer channel's code does
    // not move, so it needs no gain: LMS holds the coarse run's gain there once the trim has stopped.
    localparam logic [2:0] CLOSING = 3'd0;
    localparam logic [2:0] COARSE = 3'd1;
    localparam logic [2:0] TRIMMING = 3'd2;
    localparam logic [2:0] FINE = 3'd3;
    localparam logic [2:0] BACKGROUND = 3'd4;
    localparam logic [2:0] HOLDING = 3'd5;
    localparam logic [2:0] FIRST_GEAR = 3'd7;
    localparam logic [3:0] REVERSALS = 4'd4;
    // a gain change reaches the detector four cycles later (the product takes two), so pairs that
    // straddle it are skipped
    localparam logic [2:0] BLANK = 3'd5;
    // the coarse run ends 256 cycles before the lock detector's four windows can close
    localparam logic [11:0] COARSE_START = 12'd128;
    localparam logic [11:0] COARSE_END = 12'd768;
    // The fine run ends after this many shifted edges, or four reversals at the finest stride. Where
    // (r + 1) times the gain does not fit ten bits it waits for the residue to come low, so no cycle
    // count ends it; 512 shifted edges take 1024 cycles where every residue fits.
    localparam logic [9:0] FINE_PAIRS = 10'd512;
    // Away from an integer the residue passes its whole range every few cycles, so a run of wraps with
    // no shifted edge means that none fits at this gain; the background's neighbouring edges take over.
    // Within 1/16 of an integer the fine run waits, because neighbouring edges hardly differ there.
    localparam logic [4:0] DRY_WRAPS = 5'd16;
    // a majority one way for eight epochs in a row with the gain unmoved: the gain cannot follow the sign
    localparam logic [3:0] STUCK_EPOCHS = 4'd8;
    // An epoch ends at the first wrap after its shortest length, or at 4096 cycles, so that on a
    // channel near an integer it spans whole ramps of the residue; an integer channel has no wraps.
    // Shifted pairs come one in every interval, so their epochs are longer.
    localparam logic [11:0] PAIR_EPOCH_CYCLES = 12'd1023;
    localparam logic [11:0] NEIGHBOUR_EPOCH_CYCLES = 12'd255;
    localparam logic [11:0] LONGEST_EPOCH_CYCLES = 12'hFFF;

    logic [2:0]  phase;
    logic [2:0]  pair_gear;
    logic [3:0]  reversals;
    logic [9:0]  pairs;
    logic [4:0]  dry_wraps;
    logic [3:0]  stuck_epochs;
    logic [10+FRACTION:0] next;
    logic [11:0] timer;
    logic [2:0]  blank;
    logic        first_valid;
    logic        first_sign;
    logic        last_sign;
    logic        background;
    logic        wide;
    logic        pair_verdict;
    logic        pair_lower;
    logic        pair_last_lower;
    logic        pair_any;
    logic        neighbour_verdict;
    logic        neighbour_lower;
    logic        epoch_end;
    logic [12:0] votes;
    logic [12:0] cast;
    logic [12:0] margin;
    logic        decisive;
    logic [3:0]  ahead;
    logic        update;
    logic        lower;
    logic        last_lower;
    logic        settled;
    logic        moved;
    logic        sampled;
    logic        held;
    logic        quiet;
    logic        warm;
    logic [3:0]  streak;
    logic [2:0]  gear;
    logic [2:0]  used_gear;
    logic [4:0]  spacing;
    logic [4:0]  limit;
    logic [8+FRACTION:0]  stride;
    logic [10+FRACTION:0] raised, lowered;

    assign foreground = phase == COARSE || phase == FINE;
    assign background = phase == BACKGROUND;
    assign fine = (background && gear == 3'd0 && settled) || phase == HOLDING;
    assign stuck = stuck_epochs == STUCK_EPOCHS;

    // Shifted edges reach every residue only while twice the gain fits ten bits; at a gain of 512
    // codes or more (the fast corner) they fit only for low residues, and neighbouring edges serve.
    assign wide = gain[9+FRACTION];

    // in the background one edge in every interval is shifted
    assign limit = (interval < 5'd2) ? 5'd2 : interval;
    assign request = foreground || (background && !wide && spacing == 5'd0);

    // The pair is one divider edge shifted one oscillator period early (residue plus one) and
    // the next edge unshifted: their errors differ by the gain's error times the DTC step, so a
    // later shifted edge means the gain is high.
    assign pair_verdict = (foreground || background) && !shifted && first_valid && blank == 3'd0
                       && sign != first_sign;
    assign pair_lower = first_sign;

    // Two neighbouring unshifted edges differ in code by the residue's step times the gain: the
    // edge with the higher residue carries the longer code, so its sign high means the gain is high.
    assign neighbour_verdict = background && wide && fractional && !shifted && !first_valid && blank == 3'd0
                            && sign != last_sign;
    assign neighbour_lower = rise ? sign : last_sign;

    // one step an epoch, in the direction of the epoch's majority
    assign epoch_end = background && timer >= (wide ? NEIGHBOUR_EPOCH_CYCLES : PAIR_EPOCH_CYCLES)
                    && (wrap || !fractional || timer == LONGEST_EPOCH_CYCLES);
    // A background step needs a majority of more than five in eight of the votes cast: near the
    // balance a bare majority follows the noise and the DTC's local slope, and the gain wandered.
    assign margin = votes[12] ? -votes : votes;
    assign decisive = {margin, 2'b00} > {2'b00, cast};
    assign update = foreground ? pair_verdict : epoch_end && warm && decisive;
    assign lower = foreground ? pair_lower : votes[12];
    // an epoch that had votes to cast and took no step
    assign quiet = warm && !update && sampled;

    // The background step doubles for every two epochs in one direction, up to 16 times, so that a
    // drift is followed in time; a reversal takes the smallest step. Once settled the step doubles
    // only from the fifth epoch in one direction.
    assign ahead = !settled ? streak : (streak > 4'd3) ? streak - 4'd3 : 4'd0;
    assign gear = (ahead[3:1] > 3'd4) ? 3'd4 : ahead[3:1];
    assign used_gear = !background ? pair_gear : (moved && lower != last_lower) ? 3'd0 : gear;
    assign stride = (9 + FRACTION)'({5'b0, step} << used_gear);
    assign raised = {1'b0, gain} + (11 + FRACTION)'(stride);
    assign lowered = {1'b0, gain} - (11 + FRACTION)'(stride);
    assign next = stepped(lower, lowered, raised);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain <= '0;
            rail <= 1'b0;
            streak <= '0;
            phase <= CLOSING;
            pair_gear <= FIRST_GEAR;
            reversals <= '0;
            pairs <= '0;
            dry_wraps <= '0;
            stuck_epochs <= '0;
            timer <= '0;
            blank <= '0;
            first_valid <= 1'b0;
            first_sign <= 1'b0;
            last_sign <= 1'b0;
            pair_last_lower <= 1'b0;
            pair_any <= 1'b0;
            last_lower <= 1'b0;
            spacing <= '0;
            votes <= '0;
            cast <= '0;
            settled <= 1'b0;
            moved <= 1'b0;
            sampled <= 1'b0;
            held <= 1'b0;
            warm <= 1'b0;
        end else if (load) begin
            gain <= {preset, {FRACTION{1'b0}}};
            rail <= 1'b0;
            streak <= '0;
            timer <= '0;
            settled <= 1'b0;
            stuck_epochs <= '0;
            phase <= CLOSING;
        end else if (!enable) begin
            // a loss of lock opens the loop, and the next close starts the foreground again
            first_valid <= 1'b0;
            streak <= '0;
            timer <= '0;
            settled <= 1'b0;
            stuck_epochs <= '0;
            phase <= CLOSING;
        end else if (phase == CLOSING || phase == TRIMMING || phase == HOLDING) begin
            first_valid <= 1'b0;
            pair_gear <= FIRST_GEAR;
            reversals <= '0;
            pairs <= '0;
            dry_wraps <= '0;
            stuck_epochs <= '0;
            blank <= '0;
            pair_any <= 1'b0;
            if (phase == CLOSING) begin
                timer <= timer + 12'd1;
                if (timer == COARSE_START)
                    phase <= COARSE;
            end else begin
                timer <= '0;
                if (start && locked)
                    phase <= integer_channel ? HOLDING : FINE;
            end
        end else begin
            timer <= timer + 12'd1;
            if (blank != 3'd0)
                blank <= blank - 3'd1;
            if (shifted) begin
                first_valid <= 1'b1;
                first_sign <= sign;
            end else
                first_valid <= 1'b0;
            last_sign <= sign;

            if (update) begin
                blank <= BLANK;
                {rail, gain} <= next;
            end

            if (phase == FINE && shifted && pairs != FINE_PAIRS)
                pairs <= pairs + 10'd1;
            if (phase == FINE) begin
                if (shifted)
                    dry_wraps <= '0;
                else if (wrap && dry_wraps != DRY_WRAPS)
                    dry_wraps <= dry_wraps + 5'd1;
            end

            if (foreground && pair_verdict) begin
                // coarse to fine: the stride halves at each reversal, then four reversals at the finest
                pair_any <= 1'b1;
                pair_last_lower <= pair_lower;
                if (pair_any && pair_lower != pair_last_lower) begin
                    if (pair_gear != 3'd0)
                        pair_gear <= pair_gear - 3'd1;
                    else
                        reversals <= reversals + 4'd1;
                end
            end

            if (background) begin
                spacing <= (spacing + 5'd1 >= limit) ? 5'd0 : spacing + 5'd1;
                if (epoch_end) begin
                    // the first epoch only lets the loop settle from the foreground's shifts
                    timer <= '0;
                    votes <= '0;
                    cast <= '0;
                    sampled <= 1'b0;
                    warm <= 1'b1;
                    // Settled once the gain has crossed its balance, or held over two epochs in a row with
                    // votes: at the fast corner one epoch's neighbouring votes can fall short of a decision
                    // while the gain is still 0.8% off.
                    held <= quiet;
                    // the gain cannot follow the sign: a majority one way and no move
                    if (warm && decisive && next[9+FRACTION:0] == gain) begin
                        if (stuck_epochs != STUCK_EPOCHS)
                            stuck_epochs <= stuck_epochs + 4'd1;
                    end else
                        stuck_epochs <= '0;
                    if (quiet && held) begin
                        streak <= '0;
                        settled <= 1'b1;
                    end else if (update) begin
                        // the first background step only sets the direction
                        moved <= 1'b1;
                        last_lower <= lower;
                        if (moved && lower != last_lower) begin
                            streak <= '0;
                            settled <= 1'b1;
                        end else if (streak != 4'd15)
                            streak <= streak + 4'd1;
                    end
                end else begin
                    if (wide ? fractional : shifted)
                        sampled <= 1'b1;
                    if (pair_verdict || neighbour_verdict)
                        cast <= cast + 13'd1;
                    if (pair_verdict)
                        votes <= pair_lower ? votes - 13'd1 : votes + 13'd1;
                    else if (neighbour_verdict)
                        votes <= neighbour_lower ? votes - 13'd1 : votes + 13'd1;
                end
            end

            if (phase == COARSE && timer == COARSE_END)
                phase <= TRIMMING;
            if (phase == FINE && (pairs == FINE_PAIRS || reversals == REVERSALS
                                  || (!slow_residue && dry_wraps == DRY_WRAPS))) begin
                phase <= BACKGROUND;
                streak <= '0;
                spacing <= '0;
                timer <= '0;
                votes <= '0;
                cast <= '0;
                settled <= 1'b0;
                moved <= 1'b0;
                sampled <= 1'b0;
                held <= 1'b0;
                warm <= 1'b0;
                stuck_epochs <= '0;
            end
        end
    end

endmodule
