`timescale 1ns / 1ps

module larvet_ctrl #(
    parameter int BIAS_CYCLES    = 2500,
    parameter int HEADER_CYCLES  = 25,
    parameter int SETTLE_CYCLES  = 4,
    parameter int DRAIN_CYCLES   = 8,
    parameter int REALIGN_CYCLES = 2,
    parameter int BAND_WINDOW    = 256,
    parameter int FINE_WINDOW    = 1024,
    parameter int BAND_TRIES     = 2,
    parameter int BAND_MARGIN    = 3,
    // the band search opens at the trim count's code (header 9, coarse 8, fine 64), which the trim holds at 870 to
    // 1250 MHz, just above the top mode, so the first search after the trim starts without a header change
    parameter int HDR_START      = 9,
    parameter int LOCK_CYCLES    = 64,
    parameter int LOST_CYCLES    = 8,
    parameter int PULL_IN_CYCLES = 500,
    parameter int DEFAULT_KP     = 239,
    parameter int DEFAULT_KI     = 268,
    parameter int CAL_STEP       = 2,
    parameter int CAL_RAMPS      = 8,
    parameter int CAL_TIMEOUT    = 256,
    parameter int SLEW_CODES     = 6,
    parameter int STEP_WINDOW    = 4096,
    parameter int HOP_MARGIN     = 4,
    parameter int TRACK_PERIOD   = 65536,
    parameter int TRACK_RAMPS    = 256,
    parameter int TRIM_CYCLES    = 1250,
    parameter int TRIM_WINDOW    = 1024,
    parameter int TRIM_TRIES     = 3,
    parameter int TRIM_FAST      = 1600,
    parameter int TRIM_TYPICAL   = 1114,
    parameter int TRIM_SLOW      = 832
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic [3:0]  mode,
    input  logic        mode_req,
    input  logic [15:0] tdc_q,
    input  logic        clk_div,
    input  logic [6:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic        bias_en,
    output logic [1:0]  trim,
    output logic [3:0]  hdr,
    output logic [14:0] c,
    output logic [3:0]  fb,
    output logic [6:0]  fu,
    output logic [4:0]  ndiv,
    output logic        div_rst,
    output logic        locked,
    output logic        lock_lost,
    output logic        lock_fail,
    output logic        cal_fail,
    output logic        range_fail,
    output logic        busy,
    output logic [15:0] reg_rdata
);

    localparam int MODES       = 9;
    localparam int WINDOWS     = BAND_WINDOW > FINE_WINDOW ? BAND_WINDOW : FINE_WINDOW;
    localparam int SEARCHES    = WINDOWS > TRIM_WINDOW ? WINDOWS : TRIM_WINDOW;
    localparam int LONGEST     = SEARCHES > STEP_WINDOW ? SEARCHES : STEP_WINDOW;
    localparam int COUNT_BITS  = $clog2(4 * LONGEST + 1);
    localparam int WAIT_BIAS   = BIAS_CYCLES > TRIM_CYCLES ? BIAS_CYCLES : TRIM_CYCLES;
    localparam int WAIT_MOST   = WAIT_BIAS > LONGEST ? WAIT_BIAS : LONGEST;
    localparam int WAIT_LONG   = WAIT_MOST > HEADER_CYCLES ? WAIT_MOST : HEADER_CYCLES;
    localparam int WAIT_OTHER  = SETTLE_CYCLES > DRAIN_CYCLES ? SETTLE_CYCLES : DRAIN_CYCLES;
    localparam int WAIT_SHORT  = WAIT_OTHER > REALIGN_CYCLES ? WAIT_OTHER : REALIGN_CYCLES;
    localparam int WAIT_ANY    = WAIT_LONG > WAIT_SHORT ? WAIT_LONG : WAIT_SHORT;
    localparam int TARGET_STEP = BAND_WINDOW / 16;
    localparam int TRIES_MOST  = BAND_TRIES > TRIM_TRIES ? BAND_TRIES : TRIM_TRIES;
    localparam int TRIES_BITS  = $clog2(TRIES_MOST + 1);
    localparam int SUM_MAX     = CAL_RAMPS * CAL_TIMEOUT;
    localparam int SUM_BITS    = $clog2(SUM_MAX + 1);
    localparam int WAIT_BITS   = $clog2(CAL_TIMEOUT + 1);
    localparam int RAMPS_BITS  = $clog2(2 * CAL_RAMPS + 1);
    // the inverse fine step keeps about 16 bits whatever the window
    localparam int INVERSE_SHIFT = 10 + $clog2(STEP_WINDOW);
    localparam int TRACK_BITS  = 26 + $clog2(TRACK_RAMPS);
    localparam int SLOPE_BITS  = $clog2(144 * TRACK_RAMPS + 1) + 1;
    localparam int QUOTIENT_A  = 17 + 2 * SUM_BITS > INVERSE_SHIFT + 2 ? 17 + 2 * SUM_BITS : INVERSE_SHIFT + 2;
    localparam int QUOTIENT    = QUOTIENT_A > TRACK_BITS ? QUOTIENT_A : TRACK_BITS;
    localparam int DIVISOR_A   = SUM_BITS + 9 + $clog2(CAL_RAMPS) > 13 ? SUM_BITS + 9 + $clog2(CAL_RAMPS) : 13;
    localparam int DIVISOR     = DIVISOR_A > SLOPE_BITS + 12 ? DIVISOR_A : SLOPE_BITS + 12;
    localparam int PERIOD_BITS = $clog2(TRACK_PERIOD);
    localparam int TIMER_BITS  = $clog2((WAIT_ANY > QUOTIENT + 1 ? WAIT_ANY : QUOTIENT + 1) + 1);
    localparam int RAMP_BITS   = $clog2(TRACK_RAMPS + 1);
    localparam int SPLIT_BITS  = $clog2(QUOTIENT + 3);
    localparam int STEP_SPAN   = 16;
    localparam int START_BITS  = 40;
    localparam int HEADERS     = 15;
    localparam int TRIM_HDR    = 9;
    localparam logic [1:0] TRIM_RESET = 2'd1;

    // kp = 0.14 * 1024 / (G/D) and ki = 0.14^2 / 8 * 65536 / (G/D), scaled by 256 / 7 for the 14 LSB ramp
    localparam int KP_FACTOR   = 5243;
    localparam int KI_FACTOR   = 5872;

    // gain ratio in Q.12 from the tracking ramps, 0.14 * 1024 * 35 * 4096 / (-sum * kp), where 35 is the fit's own sum
    localparam longint TRACK_FACTOR = 20552090;
    localparam int RATIO_ONE        = 4096;

    // 1 / (G/D) = kp / (0.14 * 1024), in Q.16
    localparam int INVERSE_ALPHA = 457;
    localparam logic signed [24:0] INTEGRAL_MAX = 25'sd127 <<< 16;

    typedef enum logic [4:0] {
        OFF, BIAS, SCAN, SETTLE, OPEN, DRAIN, DECIDE, LOAD, HEADER, APPLY, REALIGN, PULL, STORE, TRACK, CAL, DIVIDE,
        NORMALISE, TRIM, REBIAS
    } state_t;

    typedef enum logic [2:0] {
        STAGE_HEADER, STAGE_COARSE, STAGE_FINE, STAGE_STEP, STAGE_TRIM
    } stage_t;

    typedef enum logic [1:0] {
        SLEWING, ESTIMATE, CORRECT, TRACKING
    } pull_t;

    logic                   reset_n;
    logic                   enable;
    logic                   request;
    logic                   back_meta;
    logic                   back;
    logic                   window_sync;
    logic [COUNT_BITS-1:0]  count;

    logic                   entry_valid      [MODES];
    logic                   entry_range_fail [MODES];
    logic                   entry_cal_fail   [MODES];
    logic [3:0]             entry_hdr        [MODES];
    logic [3:0]             entry_coarse     [MODES];
    logic [6:0]             entry_fine       [MODES];
    logic [11:0]            entry_kp         [MODES];
    logic [11:0]            entry_ki         [MODES];
    logic [11:0]            entry_fine_step  [MODES];
    logic [10:0]            entry_band       [MODES];
    logic [15:0]            entry_inverse    [MODES];
    logic                   work_range_fail, work_range_fail_next;
    logic                   work_cal_fail, work_cal_fail_next;
    logic [3:0]             work_hdr, work_hdr_next;
    logic [3:0]             work_coarse, work_coarse_next;
    logic [6:0]             work_fine, work_fine_next;
    logic [11:0]            work_kp, work_kp_next;
    logic [11:0]            work_ki, work_ki_next;
    logic [11:0]            work_fine_step, work_fine_step_next;
    logic [10:0]            work_band, work_band_next;
    logic [15:0]            work_inverse, work_inverse_next;
    state_t                 state, state_next;
    stage_t                 stage, stage_next;
    logic [TIMER_BITS-1:0]  timer, timer_next;
    logic [3:0]             scan, scan_next;
    logic [3:0]             target, target_next;
    logic [3:0]             hdr_next;
    logic [1:0]             trim_next;
    logic [14:0]            c_next;
    logic [4:0]             ndiv_next;
    logic                   div_rst_next;
    logic                   bias_en_next;
    logic                   busy_next;
    logic                   seen_low, seen_low_next;
    logic                   cold, cold_next;
    logic [11:0]            kp, kp_next;
    logic [11:0]            ki, ki_next;
    logic                   window, window_next;
    logic                   seen, seen_next;
    logic                   first, first_next;
    logic signed [1:0]      direction, direction_next;
    logic [3:0]             best_code, best_code_next;
    logic [COUNT_BITS:0]    best_error, best_error_next;
    logic [TRIES_BITS-1:0]  tries, tries_next;
    logic [3:0]             kept_hdr, kept_hdr_next;
    logic [3:0]             kept_code, kept_code_next;
    logic [2:0]             kept_room, kept_room_next;
    logic [2:0]             room;
    logic                   at_end, at_end_next;
    logic [2:0]             bit_index, bit_index_next;
    logic                   live;
    pull_t                  pull, pull_next;
    logic signed [4:0]      first_error, first_error_next;
    logic signed [4:0]      slope, slope_next;
    logic signed [24:0]     load_integral;
    logic                   rising, rising_next;
    logic                   measure, measure_next;
    logic                   counting, counting_next;
    logic                   counted, counted_next;
    logic [SUM_BITS-1:0]    ramp, ramp_next;
    logic [RAMPS_BITS-1:0]  ramps, ramps_next;
    logic [WAIT_BITS-1:0]   wait_count, wait_next;
    logic [SUM_BITS-1:0]    sum_up, sum_up_next;
    logic [SUM_BITS-1:0]    sum_down, sum_down_next;
    logic [1:0]             dividing, dividing_next;
    logic [QUOTIENT-1:0]    quotient, quotient_next;
    logic [DIVISOR:0]       remainder, remainder_next;
    logic [COUNT_BITS-1:0]  count_low, count_low_next;
    logic [COUNT_BITS-1:0]  count_high, count_high_next;
    logic [COUNT_BITS-1:0]  delta, delta_next;
    logic signed [START_BITS-1:0] start, start_next;
    logic signed [31:0]     drift, drift_next;
    logic                   running, running_next;
    logic signed [24:0]     loaded_integral, loaded_integral_next;
    logic [3:0]             loaded_coarse, loaded_coarse_next;
    logic [11:0]            run_step, run_step_next;
    logic [10:0]            run_band, run_band_next;
    logic                   bands_out, bands_out_next;
    logic [PERIOD_BITS-1:0] track_timer, track_timer_next;
    logic [3:0]             ramp_index, ramp_index_next;
    logic signed [8:0]      partial, partial_next;
    logic signed [SLOPE_BITS-1:0] slope_sum, slope_sum_next;
    logic [RAMP_BITS-1:0]   track_ramps, track_ramps_next;
    logic [SPLIT_BITS-1:0]  track_divide, track_divide_next;
    logic [12:0]            ratio, ratio_next;
    logic                   ramping;
    logic                   lifted;

    logic                   update;
    logic                   load;
    logic [6:0]             load_value;
    logic                   load_fraction;
    logic                   store;
    logic                   accepted;

    logic signed [4:0]      error;
    logic                   error_valid;
    logic [4:0]             ones;
    logic signed [24:0]     integral;
    logic [6:0]             fine;
    logic                   detect_locked;
    logic                   detect_lost;
    logic                   detect_fail;

    // synchronisers
    larvet_sync reset_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (reset_n)
    );

    larvet_sync enable_sync (
        .clk   (clk_ref),
        .rst_n (reset_n),
        .d     (en),
        .q     (enable)
    );

    larvet_sync request_sync (
        .clk   (clk_ref),
        .rst_n (reset_n),
        .d     (mode_req),
        .q     (request)
    );

    // divided edge count
    larvet_edge_counter #(
        .COUNT_BITS (COUNT_BITS)
    ) edge_counter (
        .clk_div     (clk_div),
        .rst_n       (reset_n),
        .window      (window),
        .window_sync (window_sync),
        .count       (count)
    );

    // tdc capture on the falling edge
    always_comb begin
        ones = '0;
        for (int i = 0; i < 16; i++)
            ones = ones + 5'(tdc_q[i]);
    end

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            error       <= '0;
            error_valid <= 1'b0;
        end else begin
            error       <= $signed(ones - 5'd8);
            error_valid <= live;
        end
    end

    function automatic logic [14:0] lines(input logic [3:0] code);
        return 15'((16'd1 << code) - 16'd1);
    endfunction

    function automatic logic [3:0] coarse_code(input logic [14:0] value);
        logic [3:0] code = '0;
        for (int i = 0; i < 15; i++)
            if (value[i])
                code = 4'(i + 1);
        return code;
    endfunction

    function automatic logic [6:0] rounded_fine(input logic signed [24:0] value);
        logic signed [25:0] sum = 26'(value) + 26'sd32768;
        return sum[25:16] > 10'sd127 ? 7'd127 : sum[22:16];
    endfunction

    // calibration arithmetic, outside the update path
    logic [6:0]          base;
    logic [DIVISOR-1:0]  divisor;
    logic [DIVISOR:0]    shifted;
    logic [QUOTIENT-1:0] numerator;
    logic [QUOTIENT-1:0] doubled;
    logic [11:0]         gain;

    logic [2*SUM_BITS-1:0] ramp_product;

    assign ramp_product = sum_up * sum_down;
    assign base      = rounded_fine(integral);
    assign divisor   = track_divide != '0 ? DIVISOR'(-slope_sum) * DIVISOR'(work_kp)
                     : dividing[1] ? DIVISOR'(work_fine_step)
                                   : DIVISOR'(32'(sum_up) + 32'(sum_down)) * DIVISOR'(CAL_RAMPS * 256);
    assign numerator = track_divide != '0 ? QUOTIENT'(TRACK_FACTOR * TRACK_RAMPS)
                     : dividing == 2'd3 ? QUOTIENT'(1) << INVERSE_SHIFT
                     : dividing == 2'd2 ? QUOTIENT'(delta) << 9
                     : dividing[0] ? QUOTIENT'(ramp_product) * QUOTIENT'(KI_FACTOR * CAL_STEP)
                     : QUOTIENT'(ramp_product) * QUOTIENT'(KP_FACTOR * CAL_STEP);
    assign shifted   = {remainder[DIVISOR-1:0], quotient[QUOTIENT-1]};
    assign doubled   = quotient << 1;
    assign gain      = quotient > QUOTIENT'(12'hfff) ? 12'hfff : quotient[11:0];

    // tracked gains, within half and one and a half times the calibrated ones
    logic [12:0] ratio_found;
    logic [24:0] kp_product;
    logic [24:0] ki_product;
    logic [24:0] kp_found_product;
    logic [24:0] ki_found_product;
    logic [11:0] kp_scaled;
    logic [11:0] ki_scaled;
    logic [11:0] kp_tracked;
    logic [11:0] ki_tracked;

    assign ratio_found      = quotient < QUOTIENT'(RATIO_ONE / 2) ? 13'(RATIO_ONE / 2)
                            : quotient > QUOTIENT'(RATIO_ONE * 3 / 2) ? 13'(RATIO_ONE * 3 / 2) : 13'(quotient);
    assign kp_product       = (25'(work_kp) * 25'(ratio)) >> 12;
    assign ki_product       = (25'(work_ki) * 25'(ratio)) >> 12;
    assign kp_found_product = (25'(work_kp) * 25'(ratio_found)) >> 12;
    assign ki_found_product = (25'(work_ki) * 25'(ratio_found)) >> 12;
    assign kp_scaled        = kp_product > 25'hfff ? 12'hfff : 12'(kp_product);
    assign ki_scaled        = ki_product > 25'hfff ? 12'hfff : 12'(ki_product);
    assign kp_tracked       = kp_found_product > 25'hfff ? 12'hfff : 12'(kp_found_product);
    assign ki_tracked       = ki_found_product > 25'hfff ? 12'hfff : 12'(ki_found_product);

    // step counts, drift and hops
    logic [6:0]                   step_centre;
    logic [3:0]                   current_coarse;
    logic [3:0]                   requested;
    logic signed [30:0]           movement;
    logic signed [47:0]           drift_sum;
    logic signed [31:0]           drift_new;
    logic signed [START_BITS-1:0] start_new;
    logic signed [START_BITS-1:0] band_span;
    logic signed [START_BITS-1:0] hop_margin;
    logic signed [START_BITS-1:0] start_top;
    logic [6:0]                   start_fine;
    logic signed [24:0]           hop_down;
    logic signed [24:0]           hop_up;
    logic signed [25:0]           lowered;
    logic signed [25:0]           raised;

    assign step_centre    = work_fine < 7'(STEP_SPAN) ? 7'(STEP_SPAN) : work_fine > 7'(127 - STEP_SPAN) ? 7'(127 - STEP_SPAN)
                                                                                                         : work_fine;
    assign current_coarse = coarse_code(c);
    assign requested      = mode > 4'd8 ? 4'd8 : mode;
    assign movement       = 31'(integral) - 31'(loaded_integral)
                            + ($signed({1'b0, current_coarse}) - $signed({1'b0, loaded_coarse}))
                              * $signed({1'b0, run_band}) * 31'sd4096;
    assign drift_sum      = 48'(drift) + ((48'(movement) * $signed({1'b0, run_step})) >>> 9);
    assign drift_new      = !running ? drift
                          : drift_sum < -48'sd1073741824 ? -32'sd1073741824
                          : drift_sum > 48'sd1073741823 ? 32'sd1073741823 : 32'(drift_sum);
    assign start_new      = $signed({17'd0, entry_fine[requested], 16'd0})
                            + ((START_BITS'(drift_new) * $signed({1'b0, entry_inverse[requested]})) >>> (INVERSE_SHIFT - 9));
    assign band_span      = $signed({1'b0, work_band, 12'd0});
    assign hop_margin     = START_BITS'(HOP_MARGIN) <<< 16;
    assign start_top      = START_BITS'(INTEGRAL_MAX) - hop_margin;
    assign start_fine     = 7'(start >>> 16);
    assign lowered        = 26'(integral) - $signed({1'b0, run_band, 12'd0});
    assign raised         = 26'(integral) + $signed({1'b0, run_band, 12'd0});
    assign hop_down       = lowered < 0 ? 25'sd0 : 25'(lowered);
    assign hop_up         = raised > 26'(INTEGRAL_MAX) ? INTEGRAL_MAX : 25'(raised);

    // pull-in arithmetic
    logic signed [8:0]  slewed;
    logic        [6:0]  slew_fine;
    logic signed [26:0] estimate;

    assign slewed    = $signed({2'b00, start_fine}) + (error > 0 ? 9'sd0 + 9'(SLEW_CODES) : -9'sd0 - 9'(SLEW_CODES));
    assign slew_fine = slewed < 0 ? 7'd0 : slewed > 9'sd127 ? 7'd127 : slewed[6:0];
    assign estimate  = $signed({4'd0, fine, 16'd0})
                       + 27'(slope * $signed({1'b0, kp}) * 27'(INVERSE_ALPHA));

    // sequencer
    always_comb begin
        logic [COUNT_BITS-1:0] measured;
        logic [COUNT_BITS:0]   goal;
        logic signed [COUNT_BITS+1:0] difference;
        logic [COUNT_BITS:0]   distance;
        logic [3:0]            code;
        logic [3:0]            top;
        logic signed [1:0]     toward;
        logic signed [5:0]     following;
        logic                  header;
        logic                  more;
        logic [3:0]            best;
        logic [3:0]            pending;
        logic                  saturated;
        logic [11:0]           kp_found;
        logic [COUNT_BITS-1:0] middle;
        logic                  tracking;

        state_next      = state;
        timer_next      = timer != '0 ? timer - 1'b1 : '0;
        stage_next      = stage;
        scan_next       = scan;
        target_next     = target;
        work_range_fail_next= work_range_fail;
        work_cal_fail_next  = work_cal_fail;
        work_hdr_next       = work_hdr;
        work_coarse_next    = work_coarse;
        work_fine_next      = work_fine;
        work_kp_next        = work_kp;
        work_ki_next        = work_ki;
        work_fine_step_next = work_fine_step;
        work_band_next      = work_band;
        work_inverse_next   = work_inverse;
        count_low_next      = count_low;
        count_high_next     = count_high;
        delta_next          = delta;
        start_next          = start;
        drift_next          = drift;
        running_next        = running;
        loaded_integral_next = loaded_integral;
        loaded_coarse_next  = loaded_coarse;
        run_step_next       = run_step;
        run_band_next       = run_band;
        bands_out_next      = bands_out;
        track_timer_next    = track_timer;
        ramp_index_next     = ramp_index;
        partial_next        = partial;
        slope_sum_next      = slope_sum;
        track_ramps_next    = track_ramps;
        track_divide_next   = track_divide;
        ratio_next          = ratio;
        ramping             = 1'b0;
        lifted              = 1'b0;
        hdr_next        = hdr;
        trim_next       = trim;
        c_next          = c;
        ndiv_next       = ndiv;
        div_rst_next    = div_rst;
        bias_en_next    = bias_en;
        busy_next       = busy;
        seen_low_next   = seen_low;
        cold_next       = cold;
        kp_next         = kp;
        ki_next         = ki;
        window_next     = window;
        seen_next       = seen;
        first_next      = first;
        direction_next  = direction;
        best_code_next  = best_code;
        best_error_next = best_error;
        tries_next      = tries;
        kept_hdr_next   = kept_hdr;
        kept_code_next  = kept_code;
        kept_room_next  = kept_room;
        at_end_next     = at_end;
        bit_index_next  = bit_index;
        pull_next       = pull;
        first_error_next = first_error;
        slope_next      = slope;
        rising_next     = rising;
        measure_next    = measure;
        counting_next   = counting;
        counted_next    = counted;
        ramp_next       = ramp;
        ramps_next      = ramps;
        sum_up_next     = sum_up;
        sum_down_next   = sum_down;
        dividing_next   = dividing;
        quotient_next   = quotient;
        remainder_next  = remainder;
        wait_next       = wait_count;
        update          = 1'b0;
        load            = 1'b0;
        load_value      = '0;
        load_fraction   = 1'b0;
        load_integral   = '0;
        store           = 1'b0;
        accepted        = 1'b0;

        // first entry from scan on that is not yet valid
        pending = 4'(MODES);
        for (int m = MODES - 1; m >= 0; m--)
            if (4'(m) >= scan && !entry_valid[m])
                pending = 4'(m);

        saturated  = rising ? error == 5'sd8 : error == -5'sd8;
        kp_found   = work_kp;
        middle     = COUNT_BITS'((32'(count_low) + 32'(count_high)) >> 1);
        tracking   = 1'b0;
        measured   = seen ? count : '0;
        goal       = (COUNT_BITS + 1)'(TARGET_STEP * (8 + target));
        difference = $signed({2'b00, measured}) - $signed({1'b0, goal});
        distance   = difference < 0 ? (COUNT_BITS + 1)'(-difference) : (COUNT_BITS + 1)'(difference);
        header     = stage == STAGE_HEADER;
        code       = header ? hdr : coarse_code(c);
        top        = 4'(header ? HEADERS : 15);
        // a faster count wants a lower header or a higher coarse code
        toward     = ((difference > 0) ^ !header) ? -2'sd1 : 2'sd1;
        following  = '0;
        more       = 1'b0;
        best       = best_code;
        room       = '0;

        case (state)
            OFF: begin
                bias_en_next = 1'b1;
                state_next   = BIAS;
                timer_next   = TIMER_BITS'(BIAS_CYCLES);
            end

            BIAS:
                if (timer == '0)
                    state_next = TRIM;

            TRIM:
                if (TRIM_TRIES == 0) begin
                    state_next = REBIAS;
                    timer_next = TIMER_BITS'(TRIM_CYCLES);
                end else begin
                    // ring count at the reference code with the reset trim, divided by 16
                    ndiv_next    = 5'd16;
                    div_rst_next = 1'b0;
                    hdr_next     = 4'(TRIM_HDR);
                    c_next       = lines(4'd8);
                    load         = 1'b1;
                    load_value   = 7'd64;
                    stage_next   = STAGE_TRIM;
                    tries_next   = '0;
                    state_next   = SETTLE;
                    timer_next   = TIMER_BITS'(HEADER_CYCLES);
                end

            REBIAS:
                if (timer == '0)
                    state_next = SCAN;

            SCAN:
                if (pending == 4'(MODES)) begin
                    scan_next  = 4'(MODES);
                    state_next = TRACK;
                end else begin
                    // band search from mid-scale in the start header, divided by 16
                    scan_next      = pending;
                    target_next    = pending;
                    work_range_fail_next = '0;
                    work_cal_fail_next = '0;
                    work_hdr_next = '0;
                    work_coarse_next = '0;
                    work_fine_next = '0;
                    work_kp_next = '0;
                    work_ki_next = '0;
                    work_fine_step_next = '0;
                    work_band_next = '0;
                    work_inverse_next = '0;
                    running_next   = 1'b0;
                    ndiv_next      = 5'd16;
                    div_rst_next   = 1'b0;
                    hdr_next       = 4'(HDR_START);
                    c_next         = lines(4'd8);
                    load           = 1'b1;
                    load_value     = 7'd64;
                    stage_next     = STAGE_HEADER;
                    first_next     = 1'b1;
                    tries_next     = '0;
                    best_code_next = 4'(HDR_START);
                    state_next     = SETTLE;
                    timer_next     = TIMER_BITS'(HEADER_CYCLES);
                end

            SETTLE:
                if (timer == '0) begin
                    window_next = 1'b1;
                    seen_next   = 1'b0;
                    state_next  = OPEN;
                    if (stage == STAGE_FINE)
                        timer_next = TIMER_BITS'(FINE_WINDOW - 1);
                    else if (stage == STAGE_STEP)
                        timer_next = TIMER_BITS'(STEP_WINDOW - 1);
                    else if (stage == STAGE_TRIM)
                        timer_next = TIMER_BITS'(TRIM_WINDOW - 1);
                    else
                        timer_next = TIMER_BITS'(BAND_WINDOW - 1);
                end

            OPEN: begin
                seen_next = seen | back;
                if (timer == '0) begin
                    window_next = 1'b0;
                    state_next  = DRAIN;
                    timer_next  = TIMER_BITS'(DRAIN_CYCLES);
                end
            end

            DRAIN: begin
                seen_next = seen | back;
                if (timer == '0)
                    state_next = DECIDE;
            end

            DECIDE:
                if (stage == STAGE_TRIM) begin
                    if (measured == '0 && 32'(tries) + 1 < TRIM_TRIES) begin
                        // no edge, so the ring is given another start
                        tries_next = tries + 1'b1;
                        state_next = SETTLE;
                        timer_next = TIMER_BITS'(HEADER_CYCLES);
                    end else begin
                        if (measured == '0)
                            trim_next = TRIM_RESET;
                        else if (32'(measured) >= TRIM_FAST)
                            trim_next = 2'd0;
                        else if (32'(measured) >= TRIM_TYPICAL)
                            trim_next = 2'd1;
                        else if (32'(measured) >= TRIM_SLOW)
                            trim_next = 2'd2;
                        else
                            trim_next = 2'd3;
                        // vbp settles to the new current before any band is counted
                        state_next = REBIAS;
                        timer_next = TIMER_BITS'(TRIM_CYCLES);
                    end
                end else if (stage == STAGE_STEP) begin
                    state_next = SETTLE;
                    timer_next = TIMER_BITS'(SETTLE_CYCLES);
                    load       = 1'b1;
                    if (bit_index == 3'd0) begin
                        count_low_next = measured;
                        bit_index_next = 3'd1;
                        load_value     = step_centre + 7'(STEP_SPAN);
                    end else if (bit_index == 3'd1) begin
                        count_high_next     = measured;
                        bit_index_next      = 3'd2;
                        work_fine_step_next = count_low < measured ? 12'd0
                                            : 32'(count_low - measured) > 32'hfff ? 12'hfff : 12'(count_low - measured);
                        c_next              = work_coarse < 4'd15 ? lines(work_coarse + 1'b1) : lines(work_coarse - 1'b1);
                        load_value          = step_centre;
                    end else begin
                        // fine codes a coarse step is worth, and the inverse fine step, by division
                        if (work_coarse < 4'd15)
                            delta_next = middle > measured ? middle - measured : '0;
                        else
                            delta_next = measured > middle ? measured - middle : '0;
                        c_next        = lines(work_coarse);
                        load_value    = work_fine;
                        dividing_next = 2'd2;
                        state_next    = DIVIDE;
                        timer_next    = TIMER_BITS'(QUOTIENT + 1);
                    end
                end else if (stage == STAGE_FINE) begin
                    // successive approximation, keeping a bit while the count is still fast
                    if (32'(measured) >= FINE_WINDOW)
                        work_fine_next = work_fine | (7'd1 << bit_index);
                    if (bit_index == '0) begin
                        work_kp_next = 12'(DEFAULT_KP);
                        work_ki_next = 12'(DEFAULT_KI);
                        load         = 1'b1;
                        // a target past the end of every span tried that fine cannot reach either
                        if (at_end && (work_fine_next == '0 || work_fine_next == 7'd127))
                            work_range_fail_next = 1'b1;
                        if (work_range_fail_next) begin
                            load_value = work_fine_next;
                            state_next = STORE;
                            timer_next = '0;
                        end else begin
                            // step counts either side of the found code
                            load_value     = (work_fine_next < 7'(STEP_SPAN) ? 7'(STEP_SPAN)
                                              : work_fine_next > 7'(127 - STEP_SPAN) ? 7'(127 - STEP_SPAN)
                                              : work_fine_next) - 7'(STEP_SPAN);
                            stage_next     = STAGE_STEP;
                            bit_index_next = '0;
                            state_next     = SETTLE;
                            timer_next     = TIMER_BITS'(SETTLE_CYCLES);
                        end
                    end else begin
                        bit_index_next = bit_index - 1'b1;
                        load           = 1'b1;
                        load_value     = work_fine_next | (7'd1 << bit_index_next);
                        state_next     = SETTLE;
                        timer_next     = TIMER_BITS'(SETTLE_CYCLES);
                    end
                end else begin
                    if (first || distance < best_error) begin
                        best_code_next  = code;
                        best_error_next = distance;
                    end

                    // headers 4, 8 and 12 repeat the current of the header below them and can read no nearer, so
                    // the header walk goes on until the count passes the target
                    if (header ? first || toward == direction && difference != 0 : first || distance < best_error) begin
                        direction_next  = first ? toward : direction;
                        first_next      = 1'b0;
                        following       = $signed({2'b00, code}) + direction_next;
                        // header 0 turns every header segment off, so the search stops at header 1
                        if (following >= (header ? 6'sd1 : 6'sd0) && following <= $signed({2'b00, top})) begin
                            more       = 1'b1;
                            state_next = SETTLE;
                            if (header) begin
                                hdr_next   = 4'(following);
                                timer_next = TIMER_BITS'(HEADER_CYCLES);
                            end else begin
                                c_next     = lines(4'(following));
                                timer_next = TIMER_BITS'(SETTLE_CYCLES);
                            end
                        end
                    end

                    if (!more) begin
                        best = best_code_next;
                        if (header) begin
                            hdr_next   = best;
                            stage_next = STAGE_COARSE;
                            first_next = 1'b1;
                            c_next     = lines(4'd8);
                            state_next = SETTLE;
                            timer_next = TIMER_BITS'(HEADER_CYCLES);
                        end else begin
                            room = 3'(best < 4'd8 ? best : 4'd15 - best);
                            if (tries == '0 || room > kept_room) begin
                                kept_hdr_next  = hdr;
                                kept_code_next = best;
                                kept_room_next = room;
                            end
                            if ((best < 4'(BAND_MARGIN) && hdr != 4'(HEADERS) || best > 4'(15 - BAND_MARGIN) && hdr != 4'd1)
                                && 32'(tries) < BAND_TRIES) begin
                                // too near the span's edge, so the neighbouring header is tried
                                tries_next = tries + 1'b1;
                                hdr_next   = best < 4'(BAND_MARGIN) ? hdr + 1'b1 : hdr - 1'b1;
                                c_next     = lines(4'd8);
                                first_next = 1'b1;
                                state_next = SETTLE;
                                timer_next = TIMER_BITS'(HEADER_CYCLES);
                            end else begin
                                // the header that left the most room is taken
                                at_end_next      = kept_room_next == '0;
                                // fine search at the mode's own ratio
                                hdr_next         = kept_hdr_next;
                                c_next           = lines(kept_code_next);
                                work_hdr_next    = kept_hdr_next;
                                work_coarse_next = kept_code_next;
                                work_fine_next   = '0;
                                ndiv_next        = 5'(8 + target);
                                stage_next       = STAGE_FINE;
                                bit_index_next   = 3'd6;
                                load             = 1'b1;
                                load_value       = 7'd64;
                                state_next       = SETTLE;
                                timer_next       = TIMER_BITS'(HEADER_CYCLES);
                            end
                        end
                    end
                end

            LOAD: begin
                ndiv_next = 5'(8 + target);
                if (hdr != work_hdr) begin
                    // every bank line loaded while the header settles
                    hdr_next   = work_hdr;
                    c_next     = lines(4'd15);
                    load       = 1'b1;
                    load_value = 7'd127;
                    state_next = HEADER;
                    timer_next = TIMER_BITS'(HEADER_CYCLES);
                end else begin
                    state_next = APPLY;
                end
            end

            HEADER:
                if (timer == '0)
                    state_next = APPLY;

            NORMALISE:
                // one coarse hop a cycle until the drifted fine code sits clear of both rails
                if (work_band != '0 && start > start_top && work_coarse != 4'd15) begin
                    start_next       = start - band_span;
                    work_coarse_next = work_coarse + 1'b1;
                end else if (work_band != '0 && start < hop_margin && work_coarse != 4'd0) begin
                    start_next       = start + band_span;
                    work_coarse_next = work_coarse - 1'b1;
                end else begin
                    if (start < 0)
                        start_next = '0;
                    else if (start > START_BITS'(INTEGRAL_MAX))
                        start_next = START_BITS'(INTEGRAL_MAX);
                    state_next = LOAD;
                end

            APPLY: begin
                c_next               = lines(work_coarse);
                load_fraction        = 1'b1;
                load_integral        = 25'(start);
                loaded_integral_next = 25'(start);
                loaded_coarse_next   = work_coarse;
                run_step_next        = work_fine_step;
                run_band_next        = work_band;
                running_next         = 1'b1;
                bands_out_next       = 1'b0;
                kp_next      = kp_scaled;
                ki_next      = ki_scaled;
                div_rst_next = 1'b1;
                pull_next    = SLEWING;
                state_next   = REALIGN;
                timer_next   = TIMER_BITS'(REALIGN_CYCLES);
            end

            REALIGN:
                if (timer == '0) begin
                    div_rst_next = 1'b0;
                    state_next   = PULL;
                end

            PULL: begin
                update = pull == TRACKING;
                if (cold && detect_fail) begin
                    work_cal_fail_next = 1'b1;
                    state_next         = STORE;
                end else if (cold && detect_locked) begin
                    work_fine_next = base;
                    if (32'(base) < CAL_STEP || 32'(base) > 127 - CAL_STEP) begin
                        work_cal_fail_next = 1'b1;
                        state_next         = STORE;
                    end else begin
                        // open loop, first driven to the lagging edge of the window
                        load           = 1'b1;
                        load_value     = base + 7'(CAL_STEP);
                        rising_next    = 1'b0;
                        measure_next   = 1'b0;
                        counting_next  = 1'b0;
                        counted_next   = 1'b0;
                        ramps_next     = '0;
                        wait_next      = '0;
                        sum_up_next    = '0;
                        sum_down_next  = '0;
                        state_next     = CAL;
                    end
                end else if (detect_locked || detect_fail) begin
                    state_next = TRACK;
                end else if (pull == CORRECT) begin
                    // the correction a cycle after the second code, which keeps the product off the half-cycle path
                    pull_next     = TRACKING;
                    load_fraction = 1'b1;
                    if (estimate < 0)
                        load_integral = '0;
                    else if (estimate > 27'(INTEGRAL_MAX))
                        load_integral = INTEGRAL_MAX;
                    else
                        load_integral = 25'(estimate);
                end else if (error_valid && pull != TRACKING) begin
                    if (error == 5'sd8 || error == -5'sd8) begin
                        // slew toward the window, a leading DIV wanting a slower DCO
                        pull_next     = SLEWING;
                        load          = 1'b1;
                        load_value    = slew_fine;
                    end else if (pull == SLEWING) begin
                        pull_next        = ESTIMATE;
                        first_error_next = error;
                    end else begin
                        // frequency error from two codes, removed next cycle with 1 / (G/D) from kp; a
                        // one-code difference is the tdc's quantisation and counts as none
                        pull_next  = CORRECT;
                        slope_next = (error - first_error == 5'sd1 || error - first_error == -5'sd1) ? 5'sd0
                                                                                                : error - first_error;
                    end
                end
            end

            CAL:
                if (error_valid) begin
                    // updates that the error takes across 14 LSB, counted between two thresholds
                    if (wait_count != WAIT_BITS'(CAL_TIMEOUT))
                        wait_next = wait_count + 1'b1;
                    if (measure && !counting && !counted) begin
                        if (rising ? error >= -5'sd7 : error <= 5'sd7) begin
                            counting_next = 1'b1;
                            ramp_next     = '0;
                        end
                    end else if (counting) begin
                        ramp_next = ramp + 1'b1;
                        if (rising ? error >= 5'sd7 : error <= -5'sd7) begin
                            counting_next = 1'b0;
                            counted_next  = 1'b1;
                            if (rising)
                                sum_up_next = 32'(sum_up) + 32'(ramp_next) > SUM_MAX ? SUM_BITS'(SUM_MAX) : sum_up + ramp_next;
                            else
                                sum_down_next = 32'(sum_down) + 32'(ramp_next) > SUM_MAX ? SUM_BITS'(SUM_MAX)
                                                                                          : sum_down + ramp_next;
                        end
                    end

                    if (wait_next == WAIT_BITS'(CAL_TIMEOUT) || saturated && measure && !counted_next) begin
                        work_cal_fail_next = 1'b1;
                        state_next         = STORE;
                    end else if (saturated) begin
                        ramps_next = ramps + RAMPS_BITS'(measure);
                        if (ramps_next == RAMPS_BITS'(2 * CAL_RAMPS)) begin
                            dividing_next = 2'd0;
                            state_next    = DIVIDE;
                            timer_next    = TIMER_BITS'(QUOTIENT + 1);
                        end else begin
                            rising_next  = !rising;
                            measure_next = 1'b1;
                            counted_next = 1'b0;
                            wait_next    = '0;
                            load         = 1'b1;
                            load_value   = rising_next ? work_fine - 7'(CAL_STEP) : work_fine + 7'(CAL_STEP);
                        end
                    end
                end

            DIVIDE:
                // restoring division, one quotient bit a cycle
                if (timer == TIMER_BITS'(QUOTIENT + 1)) begin
                    quotient_next  = numerator;
                    remainder_next = '0;
                end else if (timer != '0) begin
                    if (shifted >= {1'b0, divisor}) begin
                        remainder_next = shifted - {1'b0, divisor};
                        quotient_next  = doubled | QUOTIENT'(1);
                    end else begin
                        remainder_next = shifted;
                        quotient_next  = doubled;
                    end
                end else if (dividing == 2'd2) begin
                    work_band_next = quotient > QUOTIENT'(11'h7ff) ? 11'h7ff : 11'(quotient);
                    dividing_next  = 2'd3;
                    timer_next     = TIMER_BITS'(QUOTIENT + 1);
                end else if (dividing == 2'd3) begin
                    work_inverse_next = quotient > QUOTIENT'(16'hffff) ? 16'hffff : 16'(quotient);
                    start_next        = $signed({17'd0, work_fine, 16'd0});
                    state_next        = LOAD;
                    timer_next        = '0;
                end else if (dividing == 2'd0) begin
                    work_kp_next  = gain;
                    dividing_next = 2'd1;
                    timer_next    = TIMER_BITS'(QUOTIENT + 1);
                end else begin
                    // a result outside a factor of two of nominal keeps the default gains
                    if (2 * 32'(kp_found) < DEFAULT_KP || 32'(kp_found) > 2 * DEFAULT_KP
                        || 2 * 32'(gain) < DEFAULT_KI || 32'(gain) > 2 * DEFAULT_KI) begin
                        work_cal_fail_next = 1'b1;
                        work_kp_next       = 12'(DEFAULT_KP);
                        work_ki_next       = 12'(DEFAULT_KI);
                    end else begin
                        work_ki_next = gain;
                    end
                    state_next = STORE;
                    timer_next = '0;
                end

            STORE: begin
                update       = 1'b1;
                store        = 1'b1;
                running_next = 1'b0;
                scan_next  = scan + 1'b1;
                state_next = SCAN;
            end

            TRACK: begin
                tracking = 1'b1;
                if (busy && (seen_low || !request)) begin
                    busy_next = 1'b0;
                end else if (!busy && request) begin
                    tracking          = 1'b0;
                    track_timer_next  = '0;
                    ramp_index_next   = '0;
                    slope_sum_next    = '0;
                    track_ramps_next  = '0;
                    track_divide_next = '0;
                    accepted    = 1'b1;
                    target_next = mode > 4'd8 ? 4'd8 : mode;
                    work_range_fail_next = entry_range_fail[target_next];
                    work_cal_fail_next = entry_cal_fail[target_next];
                    work_hdr_next = entry_hdr[target_next];
                    work_coarse_next = entry_coarse[target_next];
                    work_fine_next = entry_fine[target_next];
                    work_kp_next = entry_kp[target_next];
                    work_ki_next = entry_ki[target_next];
                    work_fine_step_next = entry_fine_step[target_next];
                    work_band_next = entry_band[target_next];
                    work_inverse_next = entry_inverse[target_next];
                    // the drift since the running mode was loaded, carried into the new mode's codes
                    drift_next  = drift_new;
                    start_next  = start_new;
                    busy_next   = 1'b1;
                    cold_next   = 1'b0;
                    state_next  = NORMALISE;
                end

                // sparse open-loop ramps in lock, one fine code up for six cycles
                if (tracking && track_divide != '0) begin
                    if (track_divide == SPLIT_BITS'(QUOTIENT + 2)) begin
                        quotient_next  = numerator;
                        remainder_next = '0;
                    end else if (track_divide != SPLIT_BITS'(1)) begin
                        if (shifted >= {1'b0, divisor}) begin
                            remainder_next = shifted - {1'b0, divisor};
                            quotient_next  = doubled | QUOTIENT'(1);
                        end else begin
                            remainder_next = shifted;
                            quotient_next  = doubled;
                        end
                    end else begin
                        ratio_next     = ratio_found;
                        kp_next        = kp_tracked;
                        ki_next        = ki_tracked;
                        slope_sum_next = '0;
                    end
                    track_divide_next = track_divide - 1'b1;
                end else if (tracking && error_valid && !cold) begin
                    if (ramp_index == '0) begin
                        if (detect_locked && track_timer != PERIOD_BITS'(TRACK_PERIOD - 1)) begin
                            track_timer_next = track_timer + 1'b1;
                        end else if (detect_locked) begin
                            track_timer_next = '0;
                            if (integral < INTEGRAL_MAX - 25'sd65536) begin
                                ramp_index_next = 4'd1;
                                partial_next    = '0;
                            end
                        end
                    end else begin
                        // least-squares slope over the six codes that the raised code moves, one update behind it
                        if (ramp_index >= 4'd2 && ramp_index <= 4'd7)
                            partial_next = partial + 9'(($signed({1'b0, ramp_index} - 5'sd2) * 2 - 5) * error);
                        if (ramp_index != 4'd8) begin
                            ramp_index_next = ramp_index + 1'b1;
                        end else begin
                            ramp_index_next  = '0;
                            slope_sum_next   = slope_sum + SLOPE_BITS'(partial_next);
                            track_ramps_next = track_ramps + 1'b1;
                            if (track_ramps_next == RAMP_BITS'(TRACK_RAMPS)) begin
                                track_ramps_next = '0;
                                if (slope_sum_next < 0)
                                    track_divide_next = SPLIT_BITS'(QUOTIENT + 2);
                                else
                                    slope_sum_next = '0;
                            end
                        end
                    end
                end

                // the integral holds and the proportional path is off through a ramp
                update = ramp_index_next == '0;
                ramping = ramp_index != '0 || ramp_index_next != '0;
                lifted  = ramp_index_next >= 4'd1 && ramp_index_next <= 4'd6;
            end

            default:
                state_next = OFF;
        endcase

        // a coarse hop and a fine jump by the band offset when the integral nears a rail
        if (!load && !load_fraction && update && (state_next == PULL || state_next == TRACK) && run_band != '0) begin
            if (26'(integral) > 26'(INTEGRAL_MAX) - 26'(hop_margin)) begin
                if (current_coarse == 4'd15) begin
                    bands_out_next = 1'b1;
                end else begin
                    c_next        = lines(current_coarse + 1'b1);
                    load_fraction = 1'b1;
                    load_integral = hop_down;
                end
            end else if (26'(integral) < 26'(hop_margin)) begin
                if (current_coarse == 4'd0) begin
                    bands_out_next = 1'b1;
                end else begin
                    c_next        = lines(current_coarse - 1'b1);
                    load_fraction = 1'b1;
                    load_integral = hop_up;
                end
            end
        end

        if (accepted)
            seen_low_next = 1'b0;
        else if (busy && !request)
            seen_low_next = 1'b1;
    end

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state      <= OFF;
            timer      <= '0;
            stage      <= STAGE_HEADER;
            scan       <= '0;
            target     <= '0;
            work_range_fail <= '0;
            work_cal_fail <= '0;
            work_hdr <= '0;
            work_coarse <= '0;
            work_fine <= '0;
            work_kp <= '0;
            work_ki <= '0;
            hdr        <= '0;
            trim       <= TRIM_RESET;
            c          <= '0;
            ndiv       <= '0;
            div_rst    <= 1'b1;
            bias_en    <= 1'b0;
            busy       <= 1'b0;
            seen_low   <= 1'b0;
            cold       <= 1'b1;
            kp         <= '0;
            ki         <= '0;
            window     <= 1'b0;
            seen       <= 1'b0;
            first      <= 1'b0;
            direction  <= '0;
            best_code  <= '0;
            best_error <= '0;
            tries      <= '0;
            kept_hdr   <= '0;
            kept_code  <= '0;
            kept_room  <= '0;
            at_end     <= 1'b0;
            bit_index  <= '0;
            live       <= 1'b0;
            back_meta  <= 1'b0;
            back       <= 1'b0;
            rising     <= '0;
            measure    <= '0;
            counting   <= '0;
            counted    <= '0;
            ramp       <= '0;
            ramps      <= '0;
            sum_up     <= '0;
            sum_down   <= '0;
            dividing   <= '0;
            quotient   <= '0;
            remainder  <= '0;
            wait_count <= '0;
            pull       <= SLEWING;
            first_error <= '0;
            slope <= '0;
            work_fine_step <= '0;
            work_band <= '0;
            work_inverse <= '0;
            count_low <= '0;
            count_high <= '0;
            delta <= '0;
            start <= '0;
            drift <= '0;
            running <= '0;
            loaded_integral <= '0;
            loaded_coarse <= '0;
            run_step <= '0;
            run_band <= '0;
            bands_out <= '0;
            track_timer <= '0;
            ramp_index <= '0;
            partial <= '0;
            slope_sum <= '0;
            track_ramps <= '0;
            track_divide <= '0;
            ratio <= 13'(RATIO_ONE);
        end else if (!enable) begin
            state      <= OFF;
            timer      <= '0;
            stage      <= STAGE_HEADER;
            scan       <= '0;
            target     <= '0;
            work_range_fail <= '0;
            work_cal_fail <= '0;
            work_hdr <= '0;
            work_coarse <= '0;
            work_fine <= '0;
            work_kp <= '0;
            work_ki <= '0;
            hdr        <= '0;
            trim       <= TRIM_RESET;
            c          <= '0;
            ndiv       <= '0;
            div_rst    <= 1'b1;
            bias_en    <= 1'b0;
            busy       <= 1'b0;
            seen_low   <= 1'b0;
            cold       <= 1'b1;
            kp         <= '0;
            ki         <= '0;
            window     <= 1'b0;
            seen       <= 1'b0;
            first      <= 1'b0;
            direction  <= '0;
            best_code  <= '0;
            best_error <= '0;
            tries      <= '0;
            kept_hdr   <= '0;
            kept_code  <= '0;
            kept_room  <= '0;
            at_end     <= 1'b0;
            bit_index  <= '0;
            live       <= 1'b0;
            back_meta  <= 1'b0;
            back       <= 1'b0;
            rising     <= '0;
            measure    <= '0;
            counting   <= '0;
            counted    <= '0;
            ramp       <= '0;
            ramps      <= '0;
            sum_up     <= '0;
            sum_down   <= '0;
            dividing   <= '0;
            quotient   <= '0;
            remainder  <= '0;
            wait_count <= '0;
            pull       <= SLEWING;
            first_error <= '0;
            slope <= '0;
            work_fine_step <= '0;
            work_band <= '0;
            work_inverse <= '0;
            count_low <= '0;
            count_high <= '0;
            delta <= '0;
            start <= '0;
            drift <= '0;
            running <= '0;
            loaded_integral <= '0;
            loaded_coarse <= '0;
            run_step <= '0;
            run_band <= '0;
            bands_out <= '0;
            track_timer <= '0;
            ramp_index <= '0;
            partial <= '0;
            slope_sum <= '0;
            track_ramps <= '0;
            track_divide <= '0;
            ratio <= 13'(RATIO_ONE);
        end else begin
            state      <= state_next;
            timer      <= timer_next;
            stage      <= stage_next;
            scan       <= scan_next;
            target     <= target_next;
            work_range_fail <= work_range_fail_next;
            work_cal_fail <= work_cal_fail_next;
            work_hdr <= work_hdr_next;
            work_coarse <= work_coarse_next;
            work_fine <= work_fine_next;
            work_kp <= work_kp_next;
            work_ki <= work_ki_next;
            hdr        <= hdr_next;
            trim       <= trim_next;
            c          <= c_next;
            ndiv       <= ndiv_next;
            div_rst    <= div_rst_next;
            bias_en    <= bias_en_next;
            busy       <= busy_next;
            seen_low   <= seen_low_next;
            cold       <= cold_next;
            kp         <= kp_next;
            ki         <= ki_next;
            window     <= window_next;
            seen       <= seen_next;
            first      <= first_next;
            direction  <= direction_next;
            best_code  <= best_code_next;
            best_error <= best_error_next;
            tries      <= tries_next;
            kept_hdr   <= kept_hdr_next;
            kept_code  <= kept_code_next;
            kept_room  <= kept_room_next;
            at_end     <= at_end_next;
            bit_index  <= bit_index_next;
            live       <= !div_rst;
            back_meta  <= window_sync;
            back       <= back_meta;
            rising     <= rising_next;
            measure    <= measure_next;
            counting   <= counting_next;
            counted    <= counted_next;
            ramp       <= ramp_next;
            ramps      <= ramps_next;
            sum_up     <= sum_up_next;
            sum_down   <= sum_down_next;
            dividing   <= dividing_next;
            quotient   <= quotient_next;
            remainder  <= remainder_next;
            wait_count <= wait_next;
            pull       <= pull_next;
            first_error <= first_error_next;
            slope <= slope_next;
            work_fine_step <= work_fine_step_next;
            work_band <= work_band_next;
            work_inverse <= work_inverse_next;
            count_low <= count_low_next;
            count_high <= count_high_next;
            delta <= delta_next;
            start <= start_next;
            drift <= drift_next;
            running <= running_next;
            loaded_integral <= loaded_integral_next;
            loaded_coarse <= loaded_coarse_next;
            run_step <= run_step_next;
            run_band <= run_band_next;
            bands_out <= bands_out_next;
            track_timer <= track_timer_next;
            ramp_index <= ramp_index_next;
            partial <= partial_next;
            slope_sum <= slope_sum_next;
            track_ramps <= track_ramps_next;
            track_divide <= track_divide_next;
            ratio <= ratio_next;
        end
    end

    // mode registers, where a store from the sequencer wins over a port write to the same entry
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            for (int m = 0; m < MODES; m++) begin
                entry_fine_step[m]  <= '0;
                entry_band[m]       <= '0;
                entry_inverse[m]    <= '0;
                entry_valid[m]      <= 1'b0;
                entry_range_fail[m] <= 1'b0;
                entry_cal_fail[m]   <= 1'b0;
                entry_hdr[m]        <= '0;
                entry_coarse[m]     <= '0;
                entry_fine[m]       <= '0;
                entry_kp[m]         <= '0;
                entry_ki[m]         <= '0;
            end
            reg_rdata <= '0;
        end else begin
            reg_rdata <= '0;
            for (int m = 0; m < MODES; m++)
                if (reg_addr[6:3] == 4'(m))
                    case (reg_addr[2:0])
                        3'd0:    reg_rdata <= {entry_valid[m], entry_range_fail[m], entry_cal_fail[m], 5'd0, entry_hdr[m],
                                               entry_coarse[m]};
                        3'd1:    reg_rdata <= {9'd0, entry_fine[m]};
                        3'd2:    reg_rdata <= {4'd0, entry_kp[m]};
                        3'd3:    reg_rdata <= {4'd0, entry_ki[m]};
                        3'd4:    reg_rdata <= {4'd0, entry_fine_step[m]};
                        3'd5:    reg_rdata <= {5'd0, entry_band[m]};
                        3'd6:    reg_rdata <= entry_inverse[m];
                        default: reg_rdata <= '0;
                    endcase

            for (int m = 0; m < MODES; m++) begin
                if (reg_we && (reg_addr[6:3] == 4'(m) || reg_addr[6:3] == 4'd15))
                    case (reg_addr[2:0])
                        3'd0: begin
                            entry_valid[m]      <= reg_wdata[15];
                            entry_range_fail[m] <= reg_wdata[14];
                            entry_cal_fail[m]   <= reg_wdata[13];
                            entry_hdr[m]        <= reg_wdata[7:4];
                            entry_coarse[m]     <= reg_wdata[3:0];
                        end
                        3'd1:    entry_fine[m]      <= reg_wdata[6:0];
                        3'd2:    entry_kp[m]        <= reg_wdata[11:0];
                        3'd3:    entry_ki[m]        <= reg_wdata[11:0];
                        3'd4:    entry_fine_step[m] <= reg_wdata[11:0];
                        3'd5:    entry_band[m]      <= reg_wdata[10:0];
                        3'd6:    entry_inverse[m]   <= reg_wdata;
                        default: ;
                    endcase
                if (enable && store && target == 4'(m)) begin
                    entry_valid[m]      <= 1'b1;
                    entry_range_fail[m] <= work_range_fail;
                    entry_cal_fail[m]   <= work_cal_fail;
                    entry_hdr[m]        <= work_hdr;
                    entry_coarse[m]     <= work_coarse;
                    entry_fine[m]       <= work_fine;
                    entry_kp[m]         <= work_kp;
                    entry_ki[m]         <= work_ki;
                    entry_fine_step[m]  <= work_fine_step;
                    entry_band[m]       <= work_band;
                    entry_inverse[m]    <= work_inverse;
                end
            end
        end
    end


    larvet_loop_filter loop_filter (
        .clk        (clk_ref),
        .rst_n      (reset_n),
        .clear      (!enable),
        .load       (load || load_fraction),
        .ramp       (ramping),
        .raised     (lifted),
        .load_integral (load_fraction ? load_integral : $signed({2'b00, load_value, 16'd0})),
        .update     (update && error_valid),
        .error      (error),
        .kp         (kp),
        .ki         (ki),
        .fine       (fine),
        .fine_unary (fu),
        .integral   (integral)
    );

    larvet_lock_detect #(
        .LOCK_CYCLES    (LOCK_CYCLES),
        .LOST_CYCLES    (LOST_CYCLES),
        .PULL_IN_CYCLES (PULL_IN_CYCLES)
    ) lock_detect (
        .clk       (clk_ref),
        .rst_n     (reset_n),
        .clear     (!enable || state != PULL && state != TRACK),
        .update    (error_valid),
        .error     (error),
        .locked    (detect_locked),
        .lock_lost (detect_lost),
        .lock_fail (detect_fail)
    );

    // the cold start's own locks stay hidden
    assign locked     = !cold && detect_locked;
    assign lock_lost  = !cold && (detect_lost || bands_out);
    assign lock_fail  = !cold && detect_fail;
    assign cal_fail   = work_cal_fail;

    // the fine code's binary lines are its own low flip-flops
    assign fb = fine[3:0];
    assign range_fail = work_range_fail;

endmodule
