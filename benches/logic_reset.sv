`timescale 1ps/1ps

module logic_reset;

    localparam int HALF_PS = 3333;
    localparam int CYCLES_AFTER = 6000;

    logic        reference = 1'b0;
    logic        rst_n;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        sign, reset_event, count_clock;
    logic [2:0]  prescaler;

    logic [15:0] rdata;
    logic        lock, lol, cal_done, cal_fail;
    logic [1:0]  p;
    logic [9:0]  code;
    logic [3:0]  band, icp;
    logic        hold;
    logic [1:0]  hsel;
    logic        en, pre_en;
    logic [7:0]  trim;

    polfrac_logic dut (
        .reference(reference), .rst_n(rst_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .lock(lock), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
        .p(p), .code(code), .band(band), .icp(icp), .hold(hold), .hsel(hsel), .en(en), .pre_en(pre_en),
        .trim(trim), .sign(sign), .reset_event(reset_event), .count_clock(count_clock), .prescaler(prescaler)
    );

    always #HALF_PS reference = ~reference;

    // every output bit, in port order
    logic [63:0] outputs;
    assign outputs = {rdata, lock, lol, cal_done, cal_fail, p, code, band, icp, hold, hsel, en, pre_en, trim, 1'b0};
    localparam int OUTPUT_BITS = 63;

    logic [63:0] unknown = '0;
    integer seed = 7;
    integer cycle;
    integer count;
    integer bit_index;

    task automatic scramble(input bit with_unknown);
        sign = $random(seed);
        reset_event = $random(seed);
        prescaler = $random(seed);
        if (with_unknown) begin
            // alternate cycles leave each input unknown
            if ($random(seed) & 1) begin
                sign = 1'bx;
                prescaler = 3'bx;
            end
            if ($random(seed) & 1) begin
                reset_event = 1'bx;
                we = 1'bx;
                addr = 4'bx;
                wdata = 16'bx;
            end else begin
                we = $random(seed);
                addr = $random(seed);
                wdata = $random(seed);
            end
        end
    endtask

    // the count clock runs unknown, then toggles at its own rate
    initial begin
        count_clock = 1'bx;
        #20000;
        forever begin
            #(2900 + ($random(seed) & 1023)) count_clock = ~count_clock;
            if (count_clock === 1'bx)
                count_clock = 1'b0;
        end
    end

    initial begin
        rst_n = 1'bx;
        we = 1'bx;
        addr = 4'bx;
        wdata = 16'bx;
        sign = 1'bx;
        reset_event = 1'bx;
        prescaler = 3'bx;
        #1000 rst_n = 1'b0;

        for (cycle = 0; cycle < 40; cycle++) begin
            @(negedge reference);
            scramble(1'b1);
        end

        // released just after a rising edge, with the register port quiet
        @(posedge reference);
        #100;
        rst_n = 1'b1;
        we = 1'b0;
        addr = 4'h0;
        wdata = 16'h0000;

        // start a calibration while the analog inputs keep toggling
        for (cycle = 0; cycle < CYCLES_AFTER; cycle++) begin
            @(negedge reference);
            scramble(1'b0);
            we = 1'b0;
            addr = cycle[3:0];
            if (cycle == 2) begin
                we = 1'b1;
                addr = 4'h3;
                wdata = 16'h000f;
            end
            for (bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (outputs[63 - bit_index] !== 1'b0 && outputs[63 - bit_index] !== 1'b1)
                    unknown[63 - bit_index] = 1'b1;
        end

        count = 0;
        for (bit_index = 0; bit_index < 64; bit_index++)
            count += unknown[bit_index];
        $display("cycles_checked = %0d", CYCLES_AFTER);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
