`timescale 1ps/1ps

module logic_reset;

    localparam int HALF_PS = 3333;
    localparam int CYCLES_AFTER = 8000;
    localparam int REGISTERS = 16;

    // oscillator seen through the prescaler: band 10 sits on N = 29.0 at the window centre, bands
    // 42 MHz apart, and the hold levels 49 MHz apart (21 counts)
    localparam real CHANNEL_HZ = 4.35e9;
    localparam real BAND_STEP_HZ = 42e6;
    localparam real HOLD_STEP_HZ = 24.6e6;
    localparam int CHANNEL_BAND = 10;

    logic        reference = 1'b0;
    logic        rst_n;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        sign, reset_event, count_clock;
    logic [2:0]  prescaler;

    logic [15:0] rdata;
    logic        lock, lol, cal_done, cal_fail, cal_incomplete;
    logic [1:0]  p;
    logic [9:0]  code;
    logic [3:0]  band, icp;
    logic        hold;
    logic [1:0]  hsel;
    logic        en, pre_en;
    logic [7:0]  trim;

    polfrac_logic dut (
        .reference(reference), .rst_n(rst_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .lock(lock), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail), .cal_incomplete(cal_incomplete),
        .p(p), .code(code), .band(band), .icp(icp), .hold(hold), .hsel(hsel), .en(en), .pre_en(pre_en),
        .trim(trim), .sign(sign), .reset_event(reset_event), .count_clock(count_clock), .prescaler(prescaler)
    );

    always #HALF_PS reference = ~reference;

    // every output bit, in port order
    localparam int OUTPUT_BITS = 54;
    logic [OUTPUT_BITS-1:0] outputs;
    assign outputs = {rdata, lock, lol, cal_done, cal_fail, cal_incomplete, p, code, band, icp, hold, hsel, en, pre_en,
                      trim};

    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic [7:0]  states = '0;
    logic        released = 1'b0;
    integer seed = 7;
    integer cycle;
    integer count;
    integer bit_index;
    integer locked_cycle = -1;

    task automatic scramble();
        sign = $random(seed);
        reset_event = $random(seed);
        prescaler = $random(seed);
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
    endtask

    // the oscillator over 4 at the band and hold level that the logic sets
    function automatic real quarter_hz();
        real hz;
        // in real, since band is unsigned and a band above 10 would wrap
        hz = CHANNEL_HZ + (real'(CHANNEL_BAND) - real'(band)) * BAND_STEP_HZ;
        if (hold && hsel == 2'd1)
            hz = hz - HOLD_STEP_HZ;
        else if (hold && hsel == 2'd2)
            hz = hz + HOLD_STEP_HZ;
        return hz / 4.0;
    endfunction

    // Through reset the count clock runs unknown, then toggles at its own rate; after release the
    // prescaler counts the oscillator's edges over 4 while pre_en is high, and its top bit is the
    // count clock. Edge times accumulate in real time, so the 1 ps rounding of each delay does not
    // move the count.
    real edge_ps;
    logic [2:0] divided = '0;
    initial begin
        count_clock = 1'bx;
        #20000;
        while (!released) begin
            #(2900 + ($random(seed) & 1023)) count_clock = ~count_clock;
            if (count_clock === 1'bx)
                count_clock = 1'b0;
        end
        divided = 3'd0;
        prescaler = divided;
        count_clock = 1'b0;
        edge_ps = $realtime;
        forever begin
            edge_ps = edge_ps + 1e12 / quarter_hz();
            #(edge_ps - $realtime);
            if (pre_en === 1'b1)
                divided = divided + 3'd1;
            prescaler = divided;
            count_clock = divided[2];
        end
    end

    // the sequencer's states, each time the reference rises
    always @(posedge reference)
        if (released && dut.state !== 3'bx) begin
            states[dut.state] = 1'b1;
            if (dut.state == 3'd5 && locked_cycle < 0)
                locked_cycle = cycle;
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
            scramble();
        end

        // released just after a rising edge, with the register port quiet
        @(posedge reference);
        #100;
        rst_n = 1'b1;
        released = 1'b1;
        we = 1'b0;
        addr = 4'h0;
        wdata = 16'h0000;
        reset_event = 1'b1;

        // Every register is read before any write; rdata is registered, so each address shows one
        // cycle later. Then a calibration starts with a detector event every cycle and a toggling sign.
        for (cycle = 0; cycle < CYCLES_AFTER; cycle++) begin
            @(negedge reference);
            if (cycle >= 1 && cycle <= REGISTERS)
                $display("read 0x%h = 0x%h", 4'(cycle - 1), rdata);
            sign = $random(seed);
            we = 1'b0;
            addr = cycle[3:0];
            if (cycle == REGISTERS + 2) begin
                we = 1'b1;
                addr = 4'h3;
                wdata = 16'h000f;
            end
            for (bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown[bit_index] = 1'b1;
        end

        count = 0;
        for (bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            count += unknown[bit_index];
        $write("states_reached =");
        for (bit_index = 0; bit_index < 8; bit_index++)
            if (states[bit_index])
                $write(" %0d", bit_index);
        $write("\n");
        $display("locked_cycle = %0d", locked_cycle);
        $display("cycles_checked = %0d", CYCLES_AFTER);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
