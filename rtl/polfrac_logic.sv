module polfrac_logic (
    input  logic        reference,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    output logic        lock,
    output logic        lol,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        cal_incomplete,

    output logic [1:0]  p,
    output logic [9:0]  code,
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic        hold,
    output logic [1:0]  hsel,
    output logic        en,
    output logic        pre_en,
    output logic [7:0]  trim,

    input  logic        sign,
    input  logic        reset_event,
    input  logic        count_clock,
    input  logic [2:0]  prescaler
);

    localparam int GAIN_FRACTION = 4;

    // rst_n is released synchronously to ref at the port, so it needs no synchroniser here
    logic reset_sync;
    assign reset_sync = rst_n;

    // registers
    logic [4:0]  int_word;
    logic [23:0] frac_word;
    logic        channel_changed, run, regulator, lms_enable, trim_enable;
    logic        band_override, icp_override;
    logic [3:0]  band_forced, icp_forced;
    logic [9:0]  gain_preset;
    logic [15:0] regulator_wait, lock_timeout;
    logic [9:0]  settle;
    logic [7:0]  kvco_reference, reach;
    logic [4:0]  interval;
    logic [3:0]  step, misses_for_loss;
    logic        lol_clear;
    logic [2:0]  state;
    logic [3:0]  seq_band;
    logic [3:0]  kvco_icp;
    logic [9+GAIN_FRACTION:0] gain;
    logic [11:0] count;
    logic [7:0]  kvco_difference;
    logic        locked, loss, rail;
    logic        calibrating, calibrated;
    logic        foreground, lms_fine, trim_stopped;
    logic        lms_stuck, stuck, trim_rail, integer_channel, slow_residue;

    regs registers (
        .clk(reference), .rst_n(reset_sync),
        .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .int_word(int_word), .frac_word(frac_word), .channel_changed(channel_changed),
        .run(run), .regulator(regulator), .lms_enable(lms_enable), .trim_enable(trim_enable),
        .band_override(band_override), .icp_override(icp_override),
        .band_forced(band_forced), .icp_forced(icp_forced), .gain_preset(gain_preset),
        .regulator_wait(regulator_wait), .settle(settle), .kvco_reference(kvco_reference),
        .reach(reach), .interval(interval), .step(step), .misses_for_loss(misses_for_loss),
        .lock_timeout(lock_timeout),
        .lock(lock), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail),
        .cal_incomplete(cal_incomplete), .trim_rail(trim_rail), .state(state),
        .band(band), .icp(icp), .gain(gain), .count(count), .trim(trim),
        .kvco_difference(kvco_difference), .calibrating(calibrating), .lol_clear(lol_clear)
    );

    // a channel write is refused from the start of a calibration until cal_done, cal_incomplete or cal_fail
    assign calibrating = state != 3'd0 && state != 3'd7 && !cal_done && !cal_incomplete;

    // target count, N times 64 with four fraction bits
    logic [14:0] target;
    assign target = {int_word, frac_word[23:14]};

    // frequency count
    logic count_start, count_done;
    logic abort;

    // the calibration's own state machines are held idle while the sequencer is idle or failed
    assign abort = state == 3'd0 || state == 3'd7;
    logic search_count_start, kvco_count_start, seq_count_start;

    assign count_start = search_count_start | kvco_count_start | seq_count_start;

    frequency_count counter (
        .clk(reference), .rst_n(reset_sync), .start(count_start), .abort(abort),
        .count_clock(count_clock), .prescaler(prescaler),
        .pre_en(pre_en), .done(count_done), .count(count)
    );

    // calibration
    logic search_start, search_done, search_fail;
    logic [3:0] search_band;
    logic kvco_start, kvco_done, kvco_fail;
    logic [1:0] kvco_hsel;
    logic closed, gain_load, trim_clear;

    band_search search (
        .clk(reference), .rst_n(reset_sync), .start(search_start), .abort(abort), .target(target), .reach(reach),
        .count_start(search_count_start), .count_done(count_done), .count(count),
        .band(search_band), .done(search_done), .fail(search_fail)
    );

    kvco gain_measure (
        .clk(reference), .rst_n(reset_sync), .start(kvco_start), .abort(abort), .settle(settle),
        .reference(kvco_reference),
        .count_start(kvco_count_start), .count_done(count_done), .count(count),
        .hsel(kvco_hsel), .icp(kvco_icp), .difference(kvco_difference),
        .done(kvco_done), .fail(kvco_fail)
    );

    seq sequencer (
        .clk(reference), .rst_n(reset_sync),
        .run(run), .regulator(regulator), .channel_changed(channel_changed),
        .band_override(band_override), .band_forced(band_forced),
        .regulator_wait(regulator_wait), .settle(settle), .lock_timeout(lock_timeout),
        .target(target), .lol_clear(lol_clear),
        .search_start(search_start), .search_done(search_done), .search_fail(search_fail),
        .search_band(search_band),
        .kvco_start(kvco_start), .kvco_done(kvco_done), .kvco_fail(kvco_fail),
        .count_start(seq_count_start), .count_done(count_done), .count(count),
        .locked(locked), .loss(loss), .rail(rail), .calibrated(calibrated), .stuck(stuck),
        .state(state), .band(seq_band), .en(en), .closed(closed),
        .gain_load(gain_load), .trim_clear(trim_clear),
        .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail), .cal_incomplete(cal_incomplete)
    );

    // accumulator
    logic [1:0]  accum_p;
    logic [9:0]  accum_code;
    logic [23:0] residue;
    logic [9:0]  accum_code_shift;
    logic        shift_fits;

    accum #(.GAIN_FRACTION(GAIN_FRACTION)) accumulator (
        .clk(reference), .rst_n(reset_sync), .int_word(int_word), .frac_word(frac_word),
        .gain(gain), .p(accum_p), .code(accum_code), .residue(residue),
        .code_shift(accum_code_shift), .shift_fits(shift_fits)
    );

    // Foreground step: every other edge, where its code and the moduli fit, leaves one oscillator
    // period early and the DTC adds that period back; the background LMS asks for one such edge in
    // every interval. At the fast corner (r + 1) times the gain fits ten bits only for residues
    // below about 0.3, so shifts there come in bursts as the residue passes low values; the others
    // keep their edge unshifted.
    logic shift_next, shift_pending, shifted, shift_request;
    assign shift_next = shift_request && !shift_pending && shift_fits;

    // The residue wraps where it jumps by more than one half: at a carry below a fraction
    // of one half and at a missing carry above it. It rises from one edge to the next where
    // the accumulator does not carry.
    logic carry, carry_before, wrap, rise;
    logic fraction_high;

    assign carry = accum_p != int_word[1:0];
    assign fraction_high = frac_word[23] && frac_word[22:0] != '0;

    // outputs change on the rising edge of ref, 3.33 ns before the detector's edges
    always_ff @(posedge reference or negedge reset_sync) begin
        if (!reset_sync) begin
            p <= 2'd0;
            code <= '0;
            band <= 4'd8;
            icp <= 4'd8;
            hold <= 1'b1;
            hsel <= 2'd0;
            shift_pending <= 1'b0;
            shifted <= 1'b0;
            carry_before <= 1'b0;
            wrap <= 1'b0;
            rise <= 1'b0;
        end else begin
            // a shifted edge takes one cycle from the period before it and gives it to the period after
            p <= closed ? accum_p + 2'(shift_pending) - 2'(shift_next) : 2'd0;
            code <= !closed ? 10'd0 : shift_pending ? accum_code_shift : accum_code;
            shift_pending <= closed && shift_next;
            shifted <= closed && shift_pending;
            band <= state == 3'd1 ? search_band : seq_band;
            icp <= icp_override ? icp_forced : kvco_icp;
            hold <= !closed;
            hsel <= state == 3'd2 ? kvco_hsel : 2'd0;
            // the code leaving now is the residue before last, so its wrap and rise lag once more
            carry_before <= carry;
            wrap <= closed && (carry_before ^ fraction_high);
            rise <= !carry_before;
        end
    end

    // A channel within 1 kHz of an integer (a fraction word below 112 or above 2^24 - 112) counts as
    // integer: one pass of its residue takes a millisecond, and its gain no longer matters to the spur.
    assign integer_channel = frac_word < 24'd112 || frac_word > 24'hFFFF90;
    // within 1/16 of an integer a pass of the residue takes 16 cycles or more
    assign slow_residue = frac_word[23:20] == 4'h0 || frac_word[23:20] == 4'hF;

    // sign and reset_event settle after the detector's edges, half a period before they are sampled
    lms #(.FRACTION(GAIN_FRACTION)) gain_update (
        .clk(reference), .rst_n(reset_sync), .load(gain_load), .preset(gain_preset),
        .enable(closed && lms_enable), .sign(sign), .wrap(wrap), .rise(rise), .fractional(frac_word != '0),
        .integer_channel(integer_channel), .slow_residue(slow_residue),
        .interval(interval), .step(step), .start(trim_stopped || !trim_enable), .locked(locked),
        .shifted(shifted), .gain(gain), .rail(rail), .foreground(foreground), .request(shift_request),
        .fine(lms_fine), .stuck(lms_stuck)
    );

    offset_trim pump_trim (
        .clk(reference), .rst_n(reset_sync), .clear(trim_clear), .enable(closed && trim_enable),
        .locked(locked), .freeze(foreground), .sign(sign), .trim(trim), .stopped(trim_stopped),
        .rail(trim_rail)
    );

    // cal_done waits for the trim to stop and LMS to settle at its smallest stride
    assign calibrated = (trim_stopped || !trim_enable) && (lms_fine || !lms_enable);

    // the stuck-gain rule: a trim at its rail leaves the sign one-sided, and the bound covers it
    assign stuck = lms_stuck && lms_enable && !trim_rail;

    lock_detect lock_detector (
        .clk(reference), .rst_n(reset_sync), .enable(closed), .reset_event(reset_event),
        .misses_for_loss(misses_for_loss), .lock(locked), .loss(loss)
    );

    assign lock = locked;

endmodule
