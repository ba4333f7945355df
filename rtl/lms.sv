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
    input  logic                high,
    input  logic [4:0]          run_length,
    input  logic [3:0]          step,
    input  logic                start,
    input  logic                locked,
    input  logic                shifted,
    output logic [9+FRACTION:0] gain,
    output logic                rail,
    output logic                foreground,
    output logic                fine
);

    localparam logic [9+FRACTION:0] TOP = '1;

    // a run is a stretch of one sign on one side of one half, with no wrap inside
    logic       valid;
    logic       run_sign;
    logic       run_high;
    logic [4:0] length;
    logic       from_wrap;
    logic       bounded;
    logic       used;
    logic [4:0] limit;
    logic       boundary;
    logic       at_end;
    logic       at_length;
    logic       update;
    logic       lower;
    logic       last_lower;
    logic [3:0] streak;
    logic [2:0] gear;
    logic [8:0] stride;
    logic [10+FRACTION:0] raised, lowered;

    // the gain after a step, held at its rails, with the rail flag on top
    function automatic logic [10+FRACTION:0] stepped(input logic down, input logic [10+FRACTION:0] below,
                                                     input logic [10+FRACTION:0] above);
        if (down)
            return below[10+FRACTION] ? {1'b1, {(10 + FRACTION){1'b0}}}
                                      : {below[9+FRACTION:0] == '0, below[9+FRACTION:0]};
        return above[10+FRACTION] ? {1'b1, TOP} : {above[9+FRACTION:0] == TOP, above[9+FRACTION:0]};
    endfunction

    logic                 background;

    // foreground gain step: a coarse run from loop close, before lock, and a fine run once the
    // trim has stopped; then the background LMS
    localparam logic [2:0] CLOSING = 3'd0;
    localparam logic [2:0] COARSE = 3'd1;
    localparam logic [2:0] TRIMMING = 3'd2;
    localparam logic [2:0] FINE = 3'd3;
    localparam logic [2:0] BACKGROUND = 3'd4;
    localparam logic [2:0] FIRST_GEAR = 3'd7;
    localparam logic [3:0] REVERSALS = 4'd4;
    // a gain change reaches the detector three cycles later, so pairs that straddle it are skipped
    localparam logic [2:0] BLANK = 3'd4;
    // the coarse run ends 256 cycles before the lock detector's four windows can close
    localparam logic [11:0] COARSE_START = 12'd128;
    localparam logic [11:0] COARSE_END = 12'd768;
    localparam logic [11:0] FINE_CYCLES = 12'd1023;

    logic [2:0]  phase;
    logic [2:0]  pair_gear;
    logic [3:0]  reversals;
    logic [11:0] timer;
    logic [2:0]  blank;
    logic        first_valid;
    logic        first_sign;
    logic        pair_update;
    logic        pair_lower;
    logic        pair_last_lower;
    logic        pair_any;
    logic [8+FRACTION:0] pair_stride;
    logic [10+FRACTION:0] pair_raised, pair_lowered;

    assign foreground = phase == COARSE || phase == FINE;
    assign background = phase == BACKGROUND;
    assign fine = background && gear == 3'd0;

    // The pair is one divider edge shifted one oscillator period early (residue plus one) and
    // the next edge unshifted: their errors differ by the gain's error times the DTC step, so a
    // later shifted edge means the gain is high.
    assign pair_update = foreground && !shifted && first_valid && blank == 3'd0 && sign != first_sign;
    assign pair_lower = first_sign;
    assign pair_stride = (9 + FRACTION)'({5'b0, step} << pair_gear);
    assign pair_raised = {1'b0, gain} + (11 + FRACTION)'(pair_stride);
    assign pair_lowered = {1'b0, gain} - (11 + FRACTION)'(pair_stride);

    assign limit = (run_length < 5'd2) ? 5'd2 : (run_length > 5'd20) ? 5'd20 : run_length;
    assign boundary = !valid || wrap || high != run_high || sign != run_sign;

    // The run before a wrap counts if it held its sign for the run length or since the side
    // changed; the run after a wrap counts at the run length or where it meets the next side
    // or wrap. The two sides of each wrap then cancel a static offset of the sign.
    assign at_end = valid && !used && (wrap || (from_wrap && high != run_high))
                 && (length >= limit || bounded);
    assign at_length = !boundary && from_wrap && !used && length + 5'd1 >= limit;
    assign update = at_end || at_length;

    // sign high with the residue above one half means the code is too long
    assign lower = run_sign == run_high;

    // The step doubles for every two updates in one direction, up to 16 times, and falls back at
    // a reversal, so that near-integer channels with few wraps still reach the gain in time.
    assign gear = (streak[3:1] > 3'd4) ? 3'd4 : streak[3:1];
    assign stride = {5'b0, step} << gear;
    assign raised = {1'b0, gain} + (11 + FRACTION)'(stride);
    assign lowered = {1'b0, gain} - (11 + FRACTION)'(stride);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain <= '0;
            rail <= 1'b0;
            valid <= 1'b0;
            run_sign <= 1'b0;
            run_high <= 1'b0;
            length <= '0;
            from_wrap <= 1'b0;
            bounded <= 1'b0;
            used <= 1'b0;
            last_lower <= 1'b0;
            streak <= '0;
            phase <= CLOSING;
            pair_gear <= FIRST_GEAR;
            reversals <= '0;
            timer <= '0;
            blank <= '0;
            first_valid <= 1'b0;
            first_sign <= 1'b0;
            pair_last_lower <= 1'b0;
            pair_any <= 1'b0;
        end else if (load) begin
            gain <= {preset, {FRACTION{1'b0}}};
            rail <= 1'b0;
            valid <= 1'b0;
            streak <= '0;
            timer <= '0;
            phase <= CLOSING;
        end else if (!enable) begin
            // a loss of lock opens the loop, and the next close starts the foreground again
            valid <= 1'b0;
            first_valid <= 1'b0;
            streak <= '0;
            timer <= '0;
            phase <= CLOSING;
        end else if (phase == CLOSING || phase == TRIMMING) begin
            valid <= 1'b0;
            first_valid <= 1'b0;
            pair_gear <= FIRST_GEAR;
            reversals <= '0;
            blank <= '0;
            pair_any <= 1'b0;
            if (phase == CLOSING) begin
                timer <= timer + 12'd1;
                if (timer == COARSE_START)
                    phase <= COARSE;
            end else begin
                timer <= '0;
                if (start && locked)
                    phase <= FINE;
            end
        end else if (foreground) begin
            // coarse to fine: the stride halves at each reversal, then four reversals at the finest
            valid <= 1'b0;
            timer <= timer + 12'd1;
            if (blank != 3'd0)
                blank <= blank - 3'd1;
            if (shifted) begin
                first_valid <= 1'b1;
                first_sign <= sign;
            end else
                first_valid <= 1'b0;
            if (pair_update) begin
                blank <= BLANK;
                pair_any <= 1'b1;
                pair_last_lower <= pair_lower;
                if (pair_any && pair_lower != pair_last_lower) begin
                    if (pair_gear != 3'd0)
                        pair_gear <= pair_gear - 3'd1;
                    else
                        reversals <= reversals + 4'd1;
                end
                {rail, gain} <= stepped(pair_lower, pair_lowered, pair_raised);
            end
            if (phase == COARSE && timer == COARSE_END)
                phase <= TRIMMING;
            if (phase == FINE && (timer == FINE_CYCLES || reversals == REVERSALS)) begin
                phase <= BACKGROUND;
                streak <= '0;
            end
        end else begin
            if (update) begin
                last_lower <= lower;
                if (lower != last_lower)
                    streak <= '0;
                else if (streak != 4'd15)
                    streak <= streak + 4'd1;
                {rail, gain} <= stepped(lower, lowered, raised);
            end

            if (boundary) begin
                valid <= 1'b1;
                run_sign <= sign;
                run_high <= high;
                length <= 5'd1;
                from_wrap <= wrap;
                bounded <= wrap || (valid && high != run_high);
                used <= 1'b0;
            end else begin
                if (length != 5'd31)
                    length <= length + 5'd1;
                if (at_length)
                    used <= 1'b1;
            end
        end
    end

endmodule
