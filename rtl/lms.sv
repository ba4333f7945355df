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
    output logic [9+FRACTION:0] gain,
    output logic                rail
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
        end else if (load) begin
            gain <= {preset, {FRACTION{1'b0}}};
            rail <= 1'b0;
            valid <= 1'b0;
            streak <= '0;
        end else if (!enable) begin
            valid <= 1'b0;
        end else begin
            if (update) begin
                last_lower <= lower;
                if (lower != last_lower)
                    streak <= '0;
                else if (streak != 4'd15)
                    streak <= streak + 4'd1;
                if (lower) begin
                    gain <= lowered[10+FRACTION] ? '0 : lowered[9+FRACTION:0];
                    rail <= lowered[10+FRACTION] || lowered[9+FRACTION:0] == '0;
                end else begin
                    gain <= raised[10+FRACTION] ? TOP : raised[9+FRACTION:0];
                    rail <= raised[10+FRACTION] || raised[9+FRACTION:0] == TOP;
                end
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
