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

    logic       active;
    logic       run_sign;
    logic       run_high;
    logic [4:0] length;
    logic [4:0] limit;
    logic       finish;
    logic       update;
    logic       lower;
    logic [10+FRACTION:0] raised, lowered;

    // runs longer than 20 cycles would reach the loop's own recovery from the wrap
    assign limit = (run_length == 5'd0) ? 5'd1 : (run_length > 5'd20) ? 5'd20 : run_length;

    // A run closes with an update at its length, at the next wrap or where the residue
    // changes side, and closes without one where the sign changes first.
    assign update = active && (length >= limit || wrap || high != run_high);
    assign finish = update || (active && sign != run_sign);

    // sign high with the residue above one half means the code is too long
    assign lower = run_sign == run_high;
    assign raised = {1'b0, gain} + (11 + FRACTION)'(step);
    assign lowered = {1'b0, gain} - (11 + FRACTION)'(step);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain <= '0;
            rail <= 1'b0;
            active <= 1'b0;
            run_sign <= 1'b0;
            run_high <= 1'b0;
            length <= '0;
        end else if (load) begin
            gain <= {preset, {FRACTION{1'b0}}};
            rail <= 1'b0;
            active <= 1'b0;
            length <= '0;
        end else if (!enable) begin
            active <= 1'b0;
            length <= '0;
        end else begin
            if (update) begin
                if (lower) begin
                    gain <= lowered[10+FRACTION] ? '0 : lowered[9+FRACTION:0];
                    rail <= lowered[10+FRACTION] || lowered[9+FRACTION:0] == '0;
                end else begin
                    gain <= raised[10+FRACTION] ? TOP : raised[9+FRACTION:0];
                    rail <= raised[10+FRACTION] || raised[9+FRACTION:0] == TOP;
                end
            end

            if (wrap) begin
                active <= 1'b1;
                run_sign <= sign;
                run_high <= high;
                length <= 5'd1;
            end else if (finish) begin
                active <= 1'b0;
                length <= '0;
            end else if (active) begin
                length <= length + 5'd1;
            end
        end
    end

endmodule
