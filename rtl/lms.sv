// ============================================================================
// lms.sv    Sign-sign LMS of tap weights and levels
// ============================================================================
// Weights are held with 8 fraction bits below a code, levels with 4. Each
// cycle takes the updates of its four even samples together. No stage holds
// a carry chain longer than about eight bits, to keep paths short at the
// slow corner.

module lms (
    input  logic        clk,
    input  logic        rst,
    input  logic        init,
    input  logic        enable,
    input  logic        freeze,
    input  logic [15:0] levels,
    input  logic [3:0]  errors,
    input  logic [6:0]  level_reference,
    input  logic [7:0]  weight_step,
    input  logic [7:0]  main_step,
    input  logic [3:0]  level_step,
    input  logic [15:0] window_cycles,
    input  logic [5:0]  start_main,
    input  logic [2:0]  main_tap,
    input  logic [5:0]  main_target,
    input  logic        hand_over,
    output logic [29:0] weights,
    output logic        settled,
    output logic [31:0] thresholds,
    output logic [15:0] level_high,
    output logic [15:0] level_low,
    output logic [11:0] main_range,
    output logic        polarity
);

    localparam int TAPS  = 5;

    // ------------------------------------------------------------------------
    // Main tap's position
    // ------------------------------------------------------------------------
    // The position is taken at init and holds until the next, so that a
    // register write never moves the main tap under a running loop.
    logic            early;
    logic [TAPS-1:0] main_select;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            early       <= 1'b1;
            main_select <= 5'b00010;
        end else if (init) begin
            early       <= main_tap == 3'd1;
            main_select <= main_tap == 3'd1 ? 5'b00010 : 5'b00100;
        end
    end
    // ------------------------------------------------------------------------
    // Steps, multiples held in registers
    // ------------------------------------------------------------------------
    // The main tap's step is held to an eighth of the side taps' at most, so
    // that w2 does not dither with the level. The level step is in sixteenths
    // of a code, the weight steps in 256ths.
    logic        main_limited;
    logic [7:0]  main_used;
    logic [10:0] weight_multiple [5];
    logic [10:0] main_multiple   [5];
    logic [6:0]  level_multiple  [5];

    function automatic logic [10:0] times_three(input logic [7:0] step);
        return {3'b0, step} + {2'b0, step, 1'b0};
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            main_limited <= 1'b0;
            main_used    <= '0;
            for (int m = 0; m < 5; m++) begin
                weight_multiple[m] <= '0;
                main_multiple[m]   <= '0;
                level_multiple[m]  <= '0;
            end
        end else begin
            main_limited       <= main_step > {3'b0, weight_step[7:3]};
            main_used          <= main_limited ? {3'b0, weight_step[7:3]} : main_step;
            weight_multiple[0] <= '0;
            weight_multiple[1] <= {3'b0, weight_step};
            weight_multiple[2] <= {2'b0, weight_step, 1'b0};
            weight_multiple[3] <= times_three(weight_step);
            weight_multiple[4] <= {1'b0, weight_step, 2'b0};
            main_multiple[0]   <= '0;
            main_multiple[1]   <= {3'b0, main_used};
            main_multiple[2]   <= {2'b0, main_used, 1'b0};
            main_multiple[3]   <= times_three(main_used);
            main_multiple[4]   <= {1'b0, main_used, 2'b0};
            level_multiple[0]  <= '0;
            level_multiple[1]  <= {3'b0, level_step};
            level_multiple[2]  <= {2'b0, level_step, 1'b0};
            level_multiple[3]  <= 7'(times_three({4'b0, level_step}));
            level_multiple[4]  <= {1'b0, level_step, 2'b0};
        end
    end

    // ------------------------------------------------------------------------
    // Symbol window
    // ------------------------------------------------------------------------
    // Thirteen symbols, the first in the top bits: three of the cycle before
    // last, the eight of the last cycle and two of this one. Even sample k of
    // the last cycle is symbol 3 + 2k, with cursors -2 to +3 inside.
    logic [15:0] previous_levels;
    logic [3:0]  previous_errors;
    logic [5:0]  older_levels;
    logic [25:0] window;

    assign window = {older_levels, previous_levels, levels[15:12]};

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            previous_levels <= '0;
            previous_errors <= '0;
            older_levels    <= '0;
        end else begin
            previous_levels <= levels;
            previous_errors <= errors;
            older_levels    <= previous_levels[5:0];
        end
    end

    // ------------------------------------------------------------------------
    // Sections
    // ------------------------------------------------------------------------
    // Each section is a module of its own, so that synthesis times it alone
    // and does not slow its short paths down to the longest one elsewhere.
    logic [3:0]        blank;
    logic              window_end;
    logic signed [5:0] main_weight;
    logic              level_above;
    logic              level_below;
    logic signed [11:0] high_level;
    logic signed [11:0] low_level;
    logic signed [11:0] high_state;
    logic signed [11:0] low_state;
    logic               high_pending;
    logic               low_pending;
    logic [6:0]         reference;
    logic               holding;
    logic               on_target;
    logic               block_on_target;

    lms_window windows (
        .clk           (clk),
        .rst           (rst),
        .init          (init),
        .enable        (enable),
        .window_cycles (window_cycles),
        .start_main    (start_main),
        .main_weight   (main_weight),
        .level_reference (level_reference),
        .main_target   (main_target),
        .polarity      (polarity),
        .blank         (blank),
        .window_end    (window_end),
        .main_range    (main_range),
        .reference     (reference),
        .holding       (holding),
        .on_target     (on_target)
    );

    // ------------------------------------------------------------------------
    // Stage 1: samples that update, and the sign of each term
    // ------------------------------------------------------------------------
    // A sample updates when its data decision is +3 in a positive window or
    // -3 in a negative one. Each side tap is forced on a cursor of its own,
    // the decision that many symbols earlier (later for a pre-cursor):
    //
    //   main on tap 2    taps 0, 1, 3, 4 on cursors -2, -1, +1, +2
    //   main on tap 1    taps 0, 2, 3, 4 on cursors -1, +1, +2, +3
    //
    // A term is up when the tap or level is to rise. The stages are not
    // cleared at init, as the loop is disabled through the trim before it,
    // which leaves every stage empty.
    logic        active;
    logic [3:0]  eligible;
    logic [3:0]  level_up;
    logic [3:0]  side_up [TAPS];

    assign active = enable && !freeze && !init && blank == '0 && !window_end;

    for (genvar k = 0; k < 4; k++) begin : samples
        localparam int N = 3 + 2*k;

        logic before_two;
        logic before_one;
        logic after_one;
        logic after_two;
        logic after_three;

        assign before_two  = window[25 - 2*(N + 2)];
        assign before_one  = window[25 - 2*(N + 1)];
        assign after_one   = window[25 - 2*(N - 1)];
        assign after_two   = window[25 - 2*(N - 2)];
        assign after_three = window[25 - 2*(N - 3)];

        assign eligible[k]   = active && window[25 - 2*N -: 2] == (polarity ? 2'd3 : 2'd0);
        assign level_up[k]   = previous_errors[k];
        assign side_up[0][k] = previous_errors[k] != (early ? before_one  : before_two);
        assign side_up[1][k] = previous_errors[k] != before_one;
        assign side_up[2][k] = previous_errors[k] != after_one;
        assign side_up[3][k] = previous_errors[k] != (early ? after_two   : after_one);
        assign side_up[4][k] = previous_errors[k] != (early ? after_three : after_two);
    end

    logic [3:0] eligible_q;
    logic [3:0] level_up_q;
    logic [3:0] side_up_q [TAPS];
    logic       polarity_1;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            eligible_q <= '0;
            level_up_q <= '0;
            polarity_1 <= 1'b1;
            for (int t = 0; t < TAPS; t++)
                side_up_q[t] <= '0;
        end else begin
            eligible_q <= eligible;
            level_up_q <= level_up;
            polarity_1 <= polarity;
            for (int t = 0; t < TAPS; t++)
                side_up_q[t] <= side_up[t];
        end
    end

    // ------------------------------------------------------------------------
    // Stage 2: counts of rising and falling terms
    // ------------------------------------------------------------------------
    function automatic logic [2:0] count_of(input logic [3:0] value);
        return {2'b0, value[0]} + {2'b0, value[1]} + {2'b0, value[2]} + {2'b0, value[3]};
    endfunction

    logic [2:0] level_rising;
    logic [2:0] level_falling;
    logic [2:0] side_rising  [TAPS];
    logic [2:0] side_falling [TAPS];
    logic [2:0] update_total;
    logic       polarity_2;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            level_rising  <= '0;
            level_falling <= '0;
            update_total  <= '0;
            polarity_2    <= 1'b1;
            for (int t = 0; t < TAPS; t++) begin
                side_rising[t]  <= '0;
                side_falling[t] <= '0;
            end
        end else begin
            level_rising  <= count_of( level_up_q & eligible_q);
            level_falling <= count_of(~level_up_q & eligible_q);
            update_total  <= count_of(eligible_q);
            polarity_2    <= polarity_1;
            for (int t = 0; t < TAPS; t++) begin
                side_rising[t]  <= count_of( side_up_q[t] & eligible_q);
                side_falling[t] <= count_of(~side_up_q[t] & eligible_q);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 3: sums as magnitude and sign
    // ------------------------------------------------------------------------
    // Each sum is its count of up terms less its count of down terms, a
    // magnitude of 0 to 4 and a sign.
    function automatic logic [3:0] sum_of(input logic [2:0] rising, input logic [2:0] falling);
        return (rising >= falling) ? {1'b0, rising - falling} : {1'b1, falling - rising};
    endfunction

    logic [3:0] level_sum;
    logic [3:0] side_sum [TAPS];
    logic [2:0] update_count;
    logic       polarity_3;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            level_sum    <= '0;
            update_count <= '0;
            polarity_3   <= 1'b1;
            for (int t = 0; t < TAPS; t++)
                side_sum[t] <= '0;
        end else begin
            level_sum    <= sum_of(level_rising, level_falling);
            update_count <= update_total;
            polarity_3   <= polarity_2;
            for (int t = 0; t < TAPS; t++)
                side_sum[t] <= sum_of(side_rising[t], side_falling[t]);
        end
    end

    // ------------------------------------------------------------------------
    // Stage 4: signed steps
    // ------------------------------------------------------------------------
    // A step down leaves as its ones' complement and a carry, which the
    // accumulator adds, so that no stage holds the negation's carry chain.
    logic [13:0]        delta       [TAPS];
    logic [TAPS-1:0]    delta_carry;
    logic signed [11:0] high_delta;
    logic signed [11:0] low_delta;
    logic               high_carry;
    logic               low_carry;

    function automatic logic [13:0] signed_step(input logic [10:0] step, input logic down);
        return down ? ~{3'b0, step} : {3'b0, step};
    endfunction

    function automatic logic [11:0] level_step_of(input logic [6:0] step, input logic down);
        return down ? ~{5'b0, step} : {5'b0, step};
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            high_delta  <= '0;
            low_delta   <= '0;
            high_carry  <= 1'b0;
            low_carry   <= 1'b0;
            delta_carry <= '0;
            for (int t = 0; t < TAPS; t++)
                delta[t] <= '0;
        end else begin
            high_delta <= polarity_3  ? level_step_of(level_multiple[level_sum[2:0]], level_sum[3]) : 12'd0;
            low_delta  <= !polarity_3 ? level_step_of(level_multiple[level_sum[2:0]], level_sum[3]) : 12'd0;
            high_carry <= polarity_3  && level_sum[3];
            low_carry  <= !polarity_3 && level_sum[3];
            for (int t = 0; t < TAPS; t++)
                if (main_select[t]) begin
                    delta[t]       <= (level_above || level_below)
                                    ? signed_step(main_multiple[update_count], level_above) : 14'd0;
                    delta_carry[t] <= level_above;
                end else begin
                    delta[t]       <= signed_step(weight_multiple[side_sum[t][2:0]], side_sum[t][3]);
                    delta_carry[t] <= side_sum[t][3];
                end
        end
    end

    // ------------------------------------------------------------------------
    // Accumulators and thresholds
    // ------------------------------------------------------------------------
    logic [14*TAPS-1:0] delta_bits;

    for (genvar t = 0; t < TAPS; t++) begin : deltas
        assign delta_bits[14*t +: 14] = delta[t];
    end

    lms_accumulate accumulation (
        .clk             (clk),
        .rst             (rst),
        .init            (init),
        .enable          (enable),
        .start_main      (start_main),
        .main_select     (main_select),
        .hand_over       (hand_over),
        .on_target       (on_target),
        .level_reference (level_reference),
        .delta_bits      (delta_bits),
        .delta_carry     (delta_carry),
        .high_delta      (high_delta),
        .high_carry      (high_carry),
        .low_delta       (low_delta),
        .low_carry       (low_carry),
        .weights         (weights),
        .high_level      (high_level),
        .low_level       (low_level),
        .high_state      (high_state),
        .low_state       (low_state),
        .high_pending    (high_pending),
        .low_pending     (low_pending),
        .block_on_target (block_on_target)
    );

    // Without a target any weight is settled
    assign settled     = holding || block_on_target;
    assign main_weight = early ? weights[6 +: 6] : weights[12 +: 6];
    assign level_high  = {high_level, 4'b0};
    assign level_low   = {low_level, 4'b0};

    lms_thresholds levels_to_codes (
        .clk             (clk),
        .rst             (rst),
        .polarity        (polarity),
        .level_reference (reference),
        .high_level      (high_level),
        .low_level       (low_level),
        .high_state      (high_state),
        .low_state       (low_state),
        .high_pending    (high_pending),
        .low_pending     (low_pending),
        .level_above     (level_above),
        .level_below     (level_below),
        .thresholds      (thresholds)
    );

endmodule

// The sections stay in this file, as the benches build from one file a module
/* verilator lint_off DECLFILENAME */

// ============================================================================
// lms_window    Windows, polarity and main-weight range
// ============================================================================

module lms_window (
    input  logic              clk,
    input  logic              rst,
    input  logic              init,
    input  logic              enable,
    input  logic [15:0]       window_cycles,
    input  logic [5:0]        start_main,
    input  logic signed [5:0] main_weight,
    input  logic [6:0]        level_reference,
    input  logic [5:0]        main_target,
    output logic              polarity,
    output logic [3:0]        blank,
    output logic              window_end,
    output logic [11:0]       main_range,
    output logic [6:0]        reference,
    output logic              holding,
    output logic              on_target
);

    localparam int BLANK = 8;                  // cycles from a new error code to its decisions

    // The window takes init and enable a cycle late from registers of its
    // own, as the sequencer's flags fan out across the whole loop. Only the
    // blanking starts at init itself, so that no sample updates in between.
    logic starting;
    logic running;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            starting <= 1'b0;
            running  <= 1'b0;
        end else begin
            starting <= init;
            running  <= enable;
        end
    end

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------
    // A down-counter runs from window_cycles - 1 to 0; the window ends in the
    // cycle after it reads 1. Its upper byte takes the lower byte's borrow a
    // cycle later.
    logic [7:0]  count_low;
    logic [7:0]  count_high;
    logic        count_borrow;
    logic [15:0] window_first;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            window_first <= '0;
            polarity     <= 1'b1;
            count_low    <= '0;
            count_high   <= '0;
            count_borrow <= 1'b0;
            window_end   <= 1'b0;
            blank        <= 4'(BLANK);
        end else begin
            window_first <= (window_cycles < 16'd2) ? 16'd1 : window_cycles - 16'd1;
            if (starting) begin
                polarity     <= 1'b1;
                count_low    <= window_first[7:0];
                count_high   <= window_first[15:8];
                count_borrow <= 1'b0;
                window_end   <= 1'b0;
                blank        <= 4'(BLANK);
            end else if (running) begin
                if (window_end) begin
                    count_low    <= window_first[7:0];
                    count_high   <= window_first[15:8];
                    count_borrow <= 1'b0;
                end else begin
                    count_low    <= count_low - 8'd1;
                    count_high   <= count_high - 8'(count_borrow);
                    count_borrow <= count_low == '0;
                end
                window_end   <= !window_end && count_low == 8'd1 && count_high == '0 && !count_borrow;
                if (window_end) begin
                    polarity <= ~polarity;
                    blank    <= 4'(BLANK);
                end else if (blank != '0) begin
                    blank    <= blank - 4'd1;
                end
            end
            if (init)
                blank <= 4'(BLANK);
        end
    end

    // ------------------------------------------------------------------------
    // Main weight's range
    // ------------------------------------------------------------------------
    // The range follows a registered copy of the main weight, a cycle late.
    // It runs whether or not the loop is enabled, as a halted loop holds
    // its weights.
    logic signed [5:0] main_seen;
    logic signed [5:0] main_low;
    logic signed [5:0] main_high;
    logic              window_closing;

    assign window_closing = running && window_end;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            main_seen  <= '0;
            main_low   <= '0;
            main_high  <= '0;
            main_range <= '0;
        end else begin
            main_seen <= main_weight;
            if (starting) begin
                main_low   <= signed'(start_main);
                main_high  <= signed'(start_main);
                main_range <= {start_main, start_main};
            end else begin
                if (window_closing)
                    main_range <= {main_high, main_low};
                if (window_closing || main_seen < main_low)
                    main_low <= main_seen;
                if (window_closing || main_seen > main_high)
                    main_high <= main_seen;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Level reference
    // ------------------------------------------------------------------------
    // With a main-weight target the reference steps one code towards the
    // target's level every REFERENCE_WINDOWS windows, so that the main tap
    // keeps codes to adapt at every corner and temperature. The step is kept
    // well below the main tap's own pace, or the two loops ring. A target of
    // 0 uses the register's reference as it stands. The reference is held in
    // a register of its own, a cycle after the target register, because the
    // select sat on the slow corner's longest path into the level compare.
    localparam int REFERENCE_WINDOWS = 4;

    logic [6:0]        moved;
    logic [1:0]        group;
    logic              under;
    logic              over;
    logic              near;
    logic              pinned;
    logic signed [6:0] seen;
    logic signed [6:0] seen_late;
    logic signed [6:0] target;
    logic signed [6:0] target_low;
    logic signed [6:0] target_high;

    assign seen   = {main_seen[5], main_seen};
    assign target = signed'({1'b0, main_target});

    // The compare is registered as well, and the step takes it a cycle late.
    // The weight is on target within a code of it, or where the reference
    // has reached the end of its range towards it. The band's compare takes
    // a late copy of the weight and ends held in registers of their own, as
    // a compare on the weight itself put the step and the main range on the
    // slow corner's longest paths; pinned waits a cycle to stay in step.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            holding     <= 1'b1;
            under       <= 1'b0;
            over        <= 1'b0;
            near        <= 1'b0;
            pinned      <= 1'b0;
            seen_late   <= '0;
            on_target   <= 1'b0;
            target_low  <= '0;
            target_high <= '0;
            reference   <= 7'd45;
        end else begin
            holding     <= main_target == '0;
            under       <= seen < target && moved != 7'd127;
            over        <= seen > target && moved != 7'd1;
            target_low  <= target - 7'sd1;
            target_high <= target + 7'sd1;
            seen_late   <= seen;
            near        <= seen_late >= target_low && seen_late <= target_high;
            pinned      <= !under && !over;
            on_target   <= near || pinned;
            reference   <= holding ? level_reference : moved;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            moved <= 7'd1;
            group <= '0;
        end else if (starting || holding) begin
            moved <= level_reference == '0 ? 7'd1 : level_reference;
            group <= '0;
        end else if (window_closing) begin
            group <= group + 2'd1;
            if (group == 2'(REFERENCE_WINDOWS - 1)) begin
                if (under)
                    moved <= moved + 7'd1;
                else if (over)
                    moved <= moved - 7'd1;
            end
        end
    end

endmodule

// ============================================================================
// lms_accumulate    Weight and level accumulators
// ============================================================================

module lms_accumulate (
    input  logic               clk,
    input  logic               rst,
    input  logic               init,
    input  logic               enable,
    input  logic [5:0]         start_main,
    input  logic [4:0]         main_select,
    input  logic               hand_over,
    input  logic               on_target,
    input  logic [6:0]         level_reference,
    input  logic [69:0]        delta_bits,
    input  logic [4:0]         delta_carry,
    input  logic signed [11:0] high_delta,
    input  logic               high_carry,
    input  logic signed [11:0] low_delta,
    input  logic               low_carry,
    output logic [29:0]        weights,
    output logic signed [11:0] high_level,
    output logic signed [11:0] low_level,
    output logic signed [11:0] high_state,
    output logic signed [11:0] low_state,
    output logic               high_pending,
    output logic               low_pending,
    output logic               block_on_target
);

    localparam int TAPS = 5;

    // The accumulators take init and enable a cycle late from registers of
    // their own. The steps reaching them in the cycle after init are all
    // zero, and those of the cycle after a halt are the last in flight.
    // The level starts are held in registers, as the negation's carry
    // would otherwise run from the register file into the accumulator.
    logic               starting;
    logic               running;
    logic               handing;
    logic signed [11:0] high_start;
    logic signed [11:0] low_start;
    logic [29:0]        means;
    logic               means_valid;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            starting   <= 1'b0;
            running    <= 1'b0;
            handing    <= 1'b0;
            high_start <= '0;
            low_start  <= '0;
        end else begin
            starting   <= init;
            running    <= enable;
            handing    <= hand_over && means_valid;
            high_start <=  signed'({2'b0, level_reference, 3'b0});
            low_start  <= -signed'({2'b0, level_reference, 3'b0});
        end
    end

    // ------------------------------------------------------------------------
    // Hand-over
    // ------------------------------------------------------------------------
    // The loop hands its taps the rounded mean of the weights applied over
    // the last whole block, not its last value, which is one sample of its
    // dither between two codes on each side tap.
    lms_mean block_means (
        .clk       (clk),
        .rst       (rst),
        .init      (starting),
        .enable    (running),
        .weights   (weights),
        .on_target (on_target),
        .means     (means),
        .valid     (means_valid),
        .settled   (block_on_target)
    );

    // ------------------------------------------------------------------------
    // Accumulators
    // ------------------------------------------------------------------------
    // Weights saturate at 14 bits, just short of 32 codes, and the code
    // applied is clamped to 31. Levels keep four fraction bits below 12,
    // saturating at 128 codes. A weight step is 1020 256ths at most, a
    // level step 60 sixteenths.
    logic [14*TAPS-1:0] accumulators;
    logic [TAPS-1:0]    carries;

    for (genvar t = 0; t < TAPS; t++) begin : accumulate
        localparam int BASE = 14 * t;

        logic signed [13:0] start;
        logic signed [13:0] value;
        logic               carry;

        assign start = handing        ? {means[6*t +: 6], 8'b0}
                     : main_select[t] ? {start_main, 8'b0} : 14'b0;

        lms_integrator #(.WIDTH(14), .LOW(10), .SPLIT(5)) weight (
            .clk      (clk),
            .rst      (rst),
            .init     (starting || handing),
            .enable   (running),
            .start    (start),
            .delta    (delta_bits[BASE +: 14]),
            .carry_in (delta_carry[t]),
            .value    (value),
            .carry    (carry)
        );

        assign accumulators[BASE +: 14] = value;
        assign carries[t]               = carry;
    end

    lms_integrator #(.WIDTH(12), .LOW(6)) high (
        .clk      (clk),
        .rst      (rst),
        .init     (starting),
        .enable   (running),
        .start    (high_start),
        .delta    (high_delta),
        .carry_in (high_carry),
        .value    (high_state),
        .carry    (high_pending)
    );

    lms_integrator #(.WIDTH(12), .LOW(6)) low (
        .clk      (clk),
        .rst      (rst),
        .init     (starting),
        .enable   (running),
        .start    (low_start),
        .delta    (low_delta),
        .carry_in (low_carry),
        .value    (low_state),
        .carry    (low_pending)
    );

    // ------------------------------------------------------------------------
    // Levels with the carry resolved
    // ------------------------------------------------------------------------
    function automatic logic [11:0] resolved(input logic [11:0] value, input logic carry);
        if (carry && value[11:6] == 6'b011111)
            return 12'h7FF;
        return {value[11:6] + 6'(carry), value[5:0]};
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            high_level <= '0;
            low_level  <= '0;
        end else begin
            high_level <= resolved(high_state, high_pending);
            low_level  <= resolved(low_state, low_pending);
        end
    end

    // ------------------------------------------------------------------------
    // Weights applied, rounded to the nearest code
    // ------------------------------------------------------------------------
    // Rounding takes the pending carry in and clamping takes a stage of its
    // own. A rounded weight lies within -32 to 36, so the clamp only moves
    // the two ends.
    logic signed [6:0] rounded [TAPS];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            weights <= '0;
            for (int t = 0; t < TAPS; t++)
                rounded[t] <= '0;
        end else begin
            for (int t = 0; t < TAPS; t++) begin
                rounded[t] <= 7'(signed'(accumulators[14*t + 8 +: 6])) + 7'({carries[t], 2'b00})
                            + 7'(accumulators[14*t + 7]);
                if (rounded[t] > 7'sd31)
                    weights[6*t +: 6] <= 6'sd31;
                else if (rounded[t] < -7'sd31)
                    weights[6*t +: 6] <= -6'sd31;
                else
                    weights[6*t +: 6] <= rounded[t][5:0];
            end
        end
    end

endmodule

// ============================================================================
// lms_mean    Rounded mean of the applied weights over a block
// ============================================================================
// A block is 4096 cycles. Each tap's sum starts at 2048, so that bits 17 to
// 12 of the sum, its pending carry resolved, are the block's mean rounded
// to the nearest code. The sum restarts in a block's last cycle and drops
// that cycle's weight, and it leaves without its halves' carry, so a mean
// within a fortieth of a code below a rounding boundary may round down.

module lms_mean (
    input  logic        clk,
    input  logic        rst,
    input  logic        init,
    input  logic        enable,
    input  logic [29:0] weights,
    input  logic        on_target,
    output logic [29:0] means,
    output logic        valid,
    output logic        settled
);

    localparam int TAPS = 5;

    logic [5:0] count_low;
    logic [5:0] count_high;
    logic       block_end;
    logic       block_ended;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            count_low   <= '0;
            count_high  <= '0;
            block_end   <= 1'b0;
            block_ended <= 1'b0;
            valid       <= 1'b0;
        end else if (init) begin
            count_low   <= '0;
            count_high  <= '0;
            block_end   <= 1'b0;
            block_ended <= 1'b0;
            valid       <= 1'b0;
        end else begin
            block_ended <= enable && block_end;
            if (block_ended)
                valid <= 1'b1;
            if (enable) begin
                count_low <= count_low + 6'd1;
                if (count_low == 6'd63)
                    count_high <= count_high + 6'd1;
                block_end <= count_low == 6'd62 && count_high == 6'd63;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Main weight over the block
    // ------------------------------------------------------------------------
    // settled leaves with the block's means: the main weight was on target
    // in every cycle of the last whole block, the one that the hand-over
    // takes. on_target arrives four cycles after the weight it judges.
    logic clean;
    logic block_clean;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            clean       <= 1'b0;
            block_clean <= 1'b0;
            settled     <= 1'b0;
        end else if (init) begin
            clean       <= 1'b1;
            block_clean <= 1'b0;
            settled     <= 1'b0;
        end else begin
            if (block_ended)
                settled <= block_clean;
            if (enable) begin
                clean <= block_end || (clean && on_target);
                if (block_end)
                    block_clean <= clean && on_target;
            end
        end
    end

    for (genvar t = 0; t < TAPS; t++) begin : taps
        logic               carry;
        logic [7:0]         upper;
        logic               upper_carry;
        logic [5:0]         mean;

        // Only the bits of whole codes leave
        /* verilator lint_off UNUSEDSIGNAL */
        logic signed [17:0] sum;
        logic [7:0]         resolved;
        /* verilator lint_on UNUSEDSIGNAL */

        lms_integrator #(.WIDTH(18), .LOW(10), .SPLIT(5)) total (
            .clk      (clk),
            .rst      (rst),
            .init     (init || (enable && block_end)),
            .enable   (enable),
            .start    (18'sd2048),
            .delta    (18'(signed'(weights[6*t +: 6]))),
            .carry_in (1'b0),
            .value    (sum),
            .carry    (carry)
        );

        // The block's sum is caught in its last cycle and its carry resolved
        // in the next, when the mean leaves.
        assign resolved = upper + 8'(upper_carry);

        always_ff @(posedge clk or posedge rst) begin
            if (rst) begin
                upper       <= '0;
                upper_carry <= 1'b0;
                mean        <= '0;
            end else begin
                if (enable && block_end) begin
                    upper       <= sum[17:10];
                    upper_carry <= carry;
                end
                if (block_ended)
                    mean <= resolved[7:2];
            end
        end

        assign means[6*t +: 6] = mean;
    end

endmodule

// ============================================================================
// lms_integrator    Saturating accumulator of one weight or level
// ============================================================================
// The sum is split below bit LOW: the lower part's carry reaches the upper
// part one cycle later, and the value leaves with that carry still apart.
// Saturation fills the lower part and drops the carry. With SPLIT set, the
// lower part adds in two halves the same way, and the value leaves without
// the halves' carry, which is worth less than its lowest rounded bit.

module lms_integrator #(
    parameter int WIDTH = 14,
    parameter int LOW   = 10,
    parameter int SPLIT = 0
) (
    input  logic                    clk,
    input  logic                    rst,
    input  logic                    init,
    input  logic                    enable,
    input  logic signed [WIDTH-1:0] start,
    input  logic signed [WIDTH-1:0] delta,
    input  logic                    carry_in,
    output logic signed [WIDTH-1:0] value,
    output logic                    carry
);

    localparam int HIGH = WIDTH - LOW;

    localparam logic signed [HIGH-1:0] LOWEST  = {1'b1, {(HIGH-1){1'b0}}};
    localparam logic signed [HIGH-1:0] HIGHEST = {1'b0, {(HIGH-1){1'b1}}};

    logic [LOW-1:0]         lower;
    logic signed [HIGH-1:0] upper;
    logic [LOW:0]           lower_sum;
    logic signed [HIGH-1:0] upper_next;
    logic                   rising;
    logic                   falling;
    logic                   above;
    logic                   below;

    if (SPLIT == 0) begin : whole
        assign lower_sum = {1'b0, lower} + {1'b0, delta[LOW-1:0]} + {{LOW{1'b0}}, carry_in};
    end else begin : halves
        logic                 middle_carry;
        logic [SPLIT:0]       low_sum;
        logic [LOW-SPLIT:0]   high_sum;

        assign low_sum   = {1'b0, lower[SPLIT-1:0]} + {1'b0, delta[SPLIT-1:0]}
                         + {{SPLIT{1'b0}}, carry_in};
        assign high_sum  = {1'b0, lower[LOW-1:SPLIT]} + {1'b0, delta[LOW-1:SPLIT]}
                         + {{(LOW-SPLIT){1'b0}}, middle_carry};
        assign lower_sum = {high_sum, low_sum[SPLIT-1:0]};

        always_ff @(posedge clk or posedge rst) begin
            if (rst)
                middle_carry <= 1'b0;
            else if (init)
                middle_carry <= 1'b0;
            else if (enable)
                middle_carry <= !(above || below) && low_sum[SPLIT];
        end
    end

    // A step lies within the lower part, so the upper part moves by one at
    // most and its saturation needs no sum of its own.
    assign rising     = carry && !delta[WIDTH-1];
    assign falling    = delta[WIDTH-1] && !carry;
    assign upper_next = rising ? upper + 1'b1 : falling ? upper - 1'b1 : upper;
    assign above      = rising  && upper == HIGHEST;
    assign below      = falling && upper == LOWEST;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            lower <= '0;
            upper <= '0;
            carry <= 1'b0;
        end else if (init) begin
            {upper, lower} <= start;
            carry          <= 1'b0;
        end else if (enable) begin
            if (above || below) begin
                upper <= below ? LOWEST : HIGHEST;
                lower <= below ? '0 : '1;
                carry <= 1'b0;
            end else begin
                upper <= upper_next;
                lower <= lower_sum[LOW-1:0];
                carry <= lower_sum[LOW];
            end
        end
    end

    assign value = {upper, lower};

endmodule

// ============================================================================
// lms_thresholds    Slicer thresholds from the levels
// ============================================================================

module lms_thresholds (
    input  logic               clk,
    input  logic               rst,
    input  logic               polarity,
    input  logic [6:0]         level_reference,
    input  logic signed [11:0] high_level,
    input  logic signed [11:0] low_level,
    input  logic signed [11:0] high_state,
    input  logic signed [11:0] low_state,
    input  logic               high_pending,
    input  logic               low_pending,
    output logic               level_above,
    output logic               level_below,
    output logic [31:0]        thresholds
);

    // ------------------------------------------------------------------------
    // Error slicer
    // ------------------------------------------------------------------------
    // The error slicer's code follows its level in two stages, as it closes
    // the level loop, and so takes the accumulator's state with its pending
    // carry rather than the resolved level. The data thresholds follow
    // within about thirty.
    logic signed [11:0] error_level;
    logic               error_pending;
    logic signed [8:0]  error_round;
    logic [7:0]         error_code;

    assign error_round = 9'((13'(error_level) + 13'({error_pending, 6'b0}) + 13'sd8) >>> 4);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            error_level   <= '0;
            error_pending <= 1'b0;
            error_code    <= '0;
        end else begin
            error_level   <= polarity ? high_state : low_state;
            error_pending <= polarity ? high_pending : low_pending;
            error_code    <= error_round[8] != error_round[7] ? 8'h7F : error_round[7:0];
        end
    end

    // ------------------------------------------------------------------------
    // Data thresholds
    // ------------------------------------------------------------------------
    // In sixteenths of a code, 2c = L+ + L- and 2L/3 = (L+ - L-)/3. Each sum
    // takes two stages; the division by three runs a bit a cycle and starts
    // again after each quotient, which the slow levels allow. A negative
    // span enters as its ones' complement, a sixteenth short. The third
    // leaves for each threshold with its sign applied, as a ones'
    // complement where it subtracts, and the adder takes the carry.
    logic [12:0] level_total;
    logic [12:0] level_span;
    logic [14:0] high_raw;
    logic [14:0] low_raw;
    logic [14:0] middle_raw;

    lms_adder #(.WIDTH(13), .LOW(7)) total_sum (
        .clk      (clk),
        .rst      (rst),
        .a        (13'(high_level)),
        .b        (13'(low_level)),
        .carry_in (1'b0),
        .sum      (level_total)
    );

    lms_adder #(.WIDTH(13), .LOW(7)) span_difference (
        .clk      (clk),
        .rst      (rst),
        .a        (13'(high_level)),
        .b        (~13'(low_level)),
        .carry_in (1'b1),
        .sum      (level_span)
    );

    logic [11:0] dividend;
    logic [1:0]  remainder;
    logic [10:0] quotient;
    logic [3:0]  position;
    logic [2:0]  partial;
    logic        dividend_negative;
    logic [14:0] third_up;
    logic [14:0] third_down;
    logic        third_negative;

    assign partial = {remainder, dividend[11]};

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            dividend          <= '0;
            dividend_negative <= 1'b0;
            remainder         <= '0;
            quotient          <= '0;
            position          <= '0;
            third_up          <= '0;
            third_down        <= '1;
            third_negative    <= 1'b0;
        end else if (position == '0) begin
            dividend          <= level_span[12] ? ~level_span[11:0] : level_span[11:0];
            dividend_negative <= level_span[12];
            remainder         <= '0;
            quotient          <= '0;
            position          <= 4'd12;
            third_up          <= dividend_negative ? ~{4'b0, quotient} : {4'b0, quotient};
            third_down        <= dividend_negative ? {4'b0, quotient} : ~{4'b0, quotient};
            third_negative    <= dividend_negative;
        end else begin
            dividend          <= dividend << 1;
            position          <= position - 4'd1;
            quotient          <= {quotient[9:0], partial >= 3'd3};
            remainder         <= partial >= 3'd3 ? 2'(partial - 3'd3) : partial[1:0];
        end
    end

    lms_adder #(.WIDTH(15), .LOW(8)) high_sum (
        .clk      (clk),
        .rst      (rst),
        .a        (15'(signed'(level_total) >>> 1)),
        .b        (third_up),
        .carry_in (third_negative),
        .sum      (high_raw)
    );

    lms_adder #(.WIDTH(15), .LOW(8)) low_sum (
        .clk      (clk),
        .rst      (rst),
        .a        (15'(signed'(level_total) >>> 1)),
        .b        (third_down),
        .carry_in (!third_negative),
        .sum      (low_raw)
    );

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------
    // Codes round to nearest in one stage and saturate in the next.
    logic signed [10:0] high_round;
    logic signed [10:0] low_round;
    logic signed [10:0] middle_round;

    function automatic logic [7:0] saturated(input logic signed [10:0] code);
        if (code[10:7] != 4'b0000 && code[10:7] != 4'b1111)
            return code[10] ? 8'h80 : 8'h7F;
        return code[7:0];
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            middle_raw   <= '0;
            high_round   <= '0;
            low_round    <= '0;
            middle_round <= '0;
            thresholds   <= '0;
        end else begin
            middle_raw   <= 15'(signed'(level_total) >>> 1);
            high_round   <= 11'((signed'(high_raw)   + 15'sd8) >>> 4);
            low_round    <= 11'((signed'(low_raw)    + 15'sd8) >>> 4);
            middle_round <= 11'((signed'(middle_raw) + 15'sd8) >>> 4);
            thresholds   <= {error_code, saturated(high_round), saturated(middle_round),
                             saturated(low_round)};
        end
    end

    // ------------------------------------------------------------------------
    // Level against L_ref
    // ------------------------------------------------------------------------
    // Upper and lower parts compare apart, and join in the next stage.
    logic signed [12:0] level_target;
    logic               upper_above;
    logic               upper_below;
    logic               lower_above;
    logic               lower_below;

    assign level_target = signed'({1'b0, level_reference, 5'b0});

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            upper_above <= 1'b0;
            upper_below <= 1'b0;
            lower_above <= 1'b0;
            lower_below <= 1'b0;
            level_above <= 1'b0;
            level_below <= 1'b0;
        end else begin
            upper_above <= signed'(level_span[12:7]) > signed'(level_target[12:7]);
            upper_below <= signed'(level_span[12:7]) < signed'(level_target[12:7]);
            lower_above <= level_span[6:0] > level_target[6:0];
            lower_below <= level_span[6:0] < level_target[6:0];
            level_above <= upper_above || (!upper_below && lower_above);
            level_below <= upper_below || (!upper_above && lower_below);
        end
    end

endmodule

// ============================================================================
// lms_adder    Sum over two stages
// ============================================================================
// The lower LOW bits add in the first stage, the upper bits and the carry
// in the second.

module lms_adder #(
    parameter int WIDTH = 13,
    parameter int LOW   = 7
) (
    input  logic             clk,
    input  logic             rst,
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum
);

    logic [LOW:0]         lower;
    logic [WIDTH-LOW-1:0] upper_a;
    logic [WIDTH-LOW-1:0] upper_b;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            lower   <= '0;
            upper_a <= '0;
            upper_b <= '0;
            sum     <= '0;
        end else begin
            lower   <= {1'b0, a[LOW-1:0]} + {1'b0, b[LOW-1:0]} + {{LOW{1'b0}}, carry_in};
            upper_a <= a[WIDTH-1:LOW];
            upper_b <= b[WIDTH-1:LOW];
            sum     <= {upper_a + upper_b + (WIDTH-LOW)'(lower[LOW]), lower[LOW-1:0]};
        end
    end

endmodule

/* verilator lint_on DECLFILENAME */
