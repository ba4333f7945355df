module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic [4:0]  int_word,
    output logic [23:0] frac_word,
    output logic        channel_changed,
    output logic        run,
    output logic        regulator,
    output logic        lms_enable,
    output logic        trim_enable,
    output logic        band_override,
    output logic        icp_override,
    output logic [3:0]  band_forced,
    output logic [3:0]  icp_forced,
    output logic [9:0]  gain_preset,
    output logic [15:0] regulator_wait,
    output logic [9:0]  settle,
    output logic [7:0]  kvco_reference,
    output logic [7:0]  reach,
    output logic [4:0]  interval,
    output logic [3:0]  step,
    output logic [3:0]  misses_for_loss,
    output logic [15:0] lock_timeout,

    input  logic        lock,
    input  logic        lol,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        cal_incomplete,
    input  logic        trim_rail,
    input  logic [2:0]  state,
    input  logic [3:0]  band,
    input  logic [3:0]  icp,
    input  logic [13:0] gain,
    input  logic [11:0] count,
    input  logic [7:0]  trim,
    input  logic [7:0]  kvco_difference,
    input  logic        calibrating,
    output logic        lol_clear
);

    localparam logic [3:0] INTEGER = 4'h0;
    localparam logic [3:0] FRACTION_HIGH = 4'h1;
    localparam logic [3:0] FRACTION_LOW = 4'h2;
    localparam logic [3:0] CONTROL = 4'h3;
    localparam logic [3:0] OVERRIDE = 4'h4;
    localparam logic [3:0] GAIN_PRESET = 4'h5;
    localparam logic [3:0] REGULATOR_WAIT = 4'h6;
    localparam logic [3:0] SETTLE = 4'h7;
    localparam logic [3:0] KVCO_REFERENCE = 4'h8;
    localparam logic [3:0] REACH = 4'h9;
    localparam logic [3:0] LOOP = 4'hA;
    localparam logic [3:0] LOCK_TIMEOUT = 4'hB;
    localparam logic [3:0] STATUS = 4'hC;
    localparam logic [3:0] GAIN = 4'hD;
    localparam logic [3:0] COUNT = 4'hE;
    localparam logic [3:0] TRIM = 4'hF;

    // 30.4 is the top of the range, 0.4 of 2^24 rounded down
    localparam logic [23:0] FRACTION_LIMIT = 24'h666666;

    logic [23:0] frac_staged;
    logic        staged_bad;
    logic        write_error;
    logic        channel_valid;
    logic        fraction_valid;
    logic [15:0] control_word;

    // the regulator wait covers the slowest corner's start-up of the regulator, 8 us against 5.1 us at tt
    localparam logic [15:0] REGULATOR_WAIT_RESET = 16'd1200;

    // Harmonic mean of the slow and fast corners' codes per period at mid-range (306 and 775): the
    // gain starts 43% off at both, which bounds the phase error before calibration to about 97 ps.
    localparam logic [9:0] GAIN_PRESET_RESET = 10'd439;

    // The hold levels' count difference at 152 MHz/V over the detector's gain is 12.04, 11.11 and 12.46
    // counts at tt, ss_hot and ff_cold (model bench); 12 is the nearest to their mean.
    localparam logic [7:0] KVCO_REFERENCE_RESET = 8'd12;

    // every bit of the written word is compared, so that no upper bit aliases onto 29 or 30
    assign channel_valid = !calibrating && !staged_bad
                        && (wdata == 16'd29 || (wdata == 16'd30 && frac_staged <= FRACTION_LIMIT));
    assign fraction_valid = wdata[15:8] == 8'd0;

    assign control_word = {10'b0, icp_override, band_override, trim_enable, lms_enable, regulator, run};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            int_word <= 5'd29;
            frac_word <= '0;
            frac_staged <= '0;
            staged_bad <= 1'b0;
            channel_changed <= 1'b0;
            write_error <= 1'b0;
            lol_clear <= 1'b0;
            run <= 1'b0;
            regulator <= 1'b1;
            lms_enable <= 1'b1;
            trim_enable <= 1'b1;
            band_override <= 1'b0;
            icp_override <= 1'b0;
            band_forced <= 4'd8;
            icp_forced <= 4'd8;
            gain_preset <= GAIN_PRESET_RESET;
            regulator_wait <= REGULATOR_WAIT_RESET;
            settle <= 10'd64;
            kvco_reference <= KVCO_REFERENCE_RESET;
            reach <= 8'd20;
            interval <= 5'd7;
            step <= 4'd4;
            misses_for_loss <= 4'd4;
            lock_timeout <= 16'd4096;
        end else begin
            channel_changed <= 1'b0;
            lol_clear <= 1'b0;
            if (we) begin
                case (addr)
                    INTEGER: begin
                        // A channel outside 29.0 to 30.4, or any channel written while a calibration
                        // runs, is refused and the old one stays.
                        if (channel_valid) begin
                            int_word <= wdata[4:0];
                            frac_word <= frac_staged;
                            channel_changed <= 1'b1;
                        end else
                            write_error <= 1'b1;
                    end
                    FRACTION_HIGH: frac_staged[23:8] <= wdata;
                    FRACTION_LOW: begin
                        // a refused low word spoils the stage until a valid one is written
                        if (fraction_valid)
                            frac_staged[7:0] <= wdata[7:0];
                        else
                            write_error <= 1'b1;
                        staged_bad <= !fraction_valid;
                    end
                    CONTROL: begin
                        run <= wdata[0];
                        regulator <= wdata[1];
                        lms_enable <= wdata[2];
                        trim_enable <= wdata[3];
                        band_override <= wdata[4];
                        icp_override <= wdata[5];
                    end
                    OVERRIDE: begin
                        band_forced <= wdata[3:0];
                        icp_forced <= wdata[7:4];
                    end
                    GAIN_PRESET: begin
                        // a preset beyond ten bits is refused, so that no upper bit aliases onto a small gain
                        if (wdata[15:10] == '0)
                            gain_preset <= wdata[9:0];
                        else
                            write_error <= 1'b1;
                    end
                    REGULATOR_WAIT: regulator_wait <= wdata;
                    SETTLE: settle <= wdata[9:0];
                    KVCO_REFERENCE: kvco_reference <= wdata[7:0];
                    REACH: reach <= wdata[7:0];
                    LOOP: begin
                        interval <= wdata[4:0];
                        step <= wdata[8:5];
                        misses_for_loss <= wdata[12:9];
                    end
                    LOCK_TIMEOUT: lock_timeout <= wdata;
                    STATUS: begin
                        // write one to clear
                        if (wdata[1])
                            lol_clear <= 1'b1;
                        if (wdata[4])
                            write_error <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else begin
            case (addr)
                INTEGER: rdata <= {11'b0, int_word};
                FRACTION_HIGH: rdata <= frac_word[23:8];
                FRACTION_LOW: rdata <= {8'b0, frac_word[7:0]};
                CONTROL: rdata <= control_word;
                OVERRIDE: rdata <= {8'b0, icp_forced, band_forced};
                GAIN_PRESET: rdata <= {6'b0, gain_preset};
                REGULATOR_WAIT: rdata <= regulator_wait;
                SETTLE: rdata <= {6'b0, settle};
                KVCO_REFERENCE: rdata <= {8'b0, kvco_reference};
                REACH: rdata <= {8'b0, reach};
                LOOP: rdata <= {3'b0, misses_for_loss, step, interval};
                LOCK_TIMEOUT: rdata <= lock_timeout;
                STATUS: rdata <= {icp, band, state, write_error, cal_fail, cal_done, lol, lock};
                GAIN: rdata <= {cal_incomplete, trim_rail, gain};
                COUNT: rdata <= {4'b0, count};
                TRIM: rdata <= {kvco_difference, trim};
                default: rdata <= '0;
            endcase
        end
    end

endmodule
