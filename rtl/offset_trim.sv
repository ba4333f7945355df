module offset_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       enable,
    input  logic       sign,
    output logic [4:0] trim
);

    localparam int WINDOW = 1024;
    localparam logic [10:0] HIGH_SHARE = 11'd768;
    localparam logic [10:0] LOW_SHARE = 11'd256;

    logic [9:0]  timer;
    logic [10:0] ones;
    logic [10:0] total;
    logic signed [4:0] trim_signed;

    assign total = ones + 11'(sign);
    assign trim_signed = trim;

    // A positive code adds source current: a sign mostly high means the loop settles with the
    // reference ahead, where the pump's excess sink current is balanced.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            ones <= '0;
            trim <= '0;
        end else if (clear) begin
            timer <= '0;
            ones <= '0;
            trim <= '0;
        end else if (!enable) begin
            timer <= '0;
            ones <= '0;
        end else begin
            timer <= timer + 10'd1;
            ones <= total;
            if (timer == 10'(WINDOW - 1)) begin
                ones <= '0;
                if (total > HIGH_SHARE && trim_signed != 5'sd15)
                    trim <= trim + 5'd1;
                else if (total < LOW_SHARE && trim_signed != -5'sd16)
                    trim <= trim - 5'd1;
            end
        end
    end

endmodule
