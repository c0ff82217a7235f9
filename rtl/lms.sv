// ============================================================================
// lms.sv    Sign-sign LMS of tap weights and levels
// ============================================================================
// Weights and levels are held with 8 fraction bits below a code. Each cycle
// takes the updates of its four even samples together. Every stage holds at
// most one carry chain, so that the loop closes at 250 MHz at the slow corner.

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
    input  logic [7:0]  level_step,
    input  logic [15:0] window_cycles,
    input  logic [5:0]  start_main,
    output logic [29:0] weights,
    output logic [31:0] thresholds,
    output logic [15:0] level_high,
    output logic [15:0] level_low,
    output logic [11:0] main_range,
    output logic        polarity
);

    localparam int TAPS  = 5;
    localparam int MAIN  = 2;
    localparam int BLANK = 8;                  // cycles from a new error code to its decisions

    // ------------------------------------------------------------------------
    // Steps, multiples held in registers
    // ------------------------------------------------------------------------
    // The main tap's step is held to an eighth of the side taps' at most, so
    // that w2 does not dither with the level.
    logic [7:0]  main_used;
    logic [10:0] weight_multiple [5];
    logic [10:0] main_multiple   [5];
    logic [10:0] level_multiple  [5];
    logic [15:0] window_last;          // count of a window's second-last cycle

    function automatic logic [10:0] times_three(input logic [7:0] step);
        return {3'b0, step} + {2'b0, step, 1'b0};
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            main_used   <= '0;
            window_last <= '0;
            for (int m = 0; m < 5; m++) begin
                weight_multiple[m] <= '0;
                main_multiple[m]   <= '0;
                level_multiple[m]  <= '0;
            end
        end else begin
            main_used   <= (main_step > {3'b0, weight_step[7:3]}) ? {3'b0, weight_step[7:3]} : main_step;
            window_last <= (window_cycles < 16'd2) ? 16'd0 : window_cycles - 16'd2;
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
            level_multiple[3]  <= times_three(level_step);
            level_multiple[4]  <= {1'b0, level_step, 2'b0};
        end
    end

    // ------------------------------------------------------------------------
    // Symbol window
    // ------------------------------------------------------------------------
    // Twelve symbols, the first in the top bits: two of the cycle before last,
    // the eight of the last cycle and two of this one. Even sample k of the
    // last cycle is symbol 2 + 2k, with two symbols either side for cursors
    // -2 to +2.
    logic [15:0] previous_levels;
    logic [3:0]  previous_errors;
    logic [3:0]  older_levels;
    logic [23:0] window;

    assign window = {older_levels, previous_levels, levels[15:12]};

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            previous_levels <= '0;
            previous_errors <= '0;
            older_levels    <= '0;
        end else begin
            previous_levels <= levels;
            previous_errors <= errors;
            older_levels    <= previous_levels[3:0];
        end
    end

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------
    logic [15:0] window_count;
    logic [3:0]  blank;
    logic        window_end;
    logic signed [5:0] main_low;
    logic signed [5:0] main_high;
    logic signed [5:0] main_weight;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            polarity     <= 1'b1;
            window_count <= '0;
            window_end   <= 1'b0;
            blank        <= 4'(BLANK);
            main_low     <= '0;
            main_high    <= '0;
            main_range   <= '0;
        end else if (init) begin
            polarity     <= 1'b1;
            window_count <= '0;
            window_end   <= 1'b0;
            blank        <= 4'(BLANK);
            main_low     <= signed'(start_main);
            main_high    <= signed'(start_main);
            main_range   <= {start_main, start_main};
        end else if (enable) begin
            window_count <= window_end ? 16'd0 : window_count + 16'd1;
            window_end   <= !window_end && window_count >= window_last;
            if (window_end) begin
                polarity   <= ~polarity;
                blank      <= 4'(BLANK);
                main_range <= {main_high, main_low};
                main_low   <= main_weight;
                main_high  <= main_weight;
            end else begin
                if (blank != '0)
                    blank <= blank - 4'd1;
                if (main_weight < main_low)
                    main_low <= main_weight;
                if (main_weight > main_high)
                    main_high <= main_weight;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 1: signs of the cycle's eligible samples
    // ------------------------------------------------------------------------
    // A sample updates when its data decision is +3 in a positive window or
    // -3 in a negative one. Taps 0, 1, 3 and 4 are forced on cursors -2, -1,
    // +1 and +2, the decision two or one symbols later or earlier. Each sum
    // over the four samples is twice its count of +1 terms less the count of
    // samples that update.
    logic        active;
    logic [3:0]  eligible;
    logic [3:0]  level_up;
    logic [3:0]  side_up [TAPS];

    assign active = enable && !freeze && blank == '0 && !window_end;

    for (genvar k = 0; k < 4; k++) begin : samples
        localparam int N = 2 + 2*k;

        assign eligible[k]   = active && window[23 - 2*N -: 2] == (polarity ? 2'd3 : 2'd0);
        assign level_up[k]   = eligible[k] && previous_errors[k];
        assign side_up[0][k] = eligible[k] && previous_errors[k] != window[23 - 2*(N + 2)];
        assign side_up[1][k] = eligible[k] && previous_errors[k] != window[23 - 2*(N + 1)];
        assign side_up[3][k] = eligible[k] && previous_errors[k] != window[23 - 2*(N - 1)];
        assign side_up[4][k] = eligible[k] && previous_errors[k] != window[23 - 2*(N - 2)];
    end

    assign side_up[MAIN] = '0;

    function automatic logic [2:0] count_of(input logic [3:0] value);
        return {2'b0, value[0]} + {2'b0, value[1]} + {2'b0, value[2]} + {2'b0, value[3]};
    endfunction

    function automatic logic signed [3:0] sum_of(input logic [3:0] up, input logic [3:0] all);
        return signed'({count_of(up), 1'b0}) - signed'({1'b0, count_of(all)});
    endfunction

    logic signed [3:0] level_sum;
    logic signed [3:0] side_sum [TAPS];
    logic [2:0]        update_count;
    logic              sum_polarity;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            level_sum    <= '0;
            update_count <= '0;
            sum_polarity <= 1'b1;
            for (int t = 0; t < TAPS; t++)
                side_sum[t] <= '0;
        end else begin
            level_sum    <= init ? 4'sd0 : sum_of(level_up, eligible);
            update_count <= init ? 3'd0 : count_of(eligible);
            sum_polarity <= polarity;
            for (int t = 0; t < TAPS; t++)
                side_sum[t] <= init ? 4'sd0 : sum_of(side_up[t], eligible);
        end
    end

    // ------------------------------------------------------------------------
    // Stage 2: step multiples and signs
    // ------------------------------------------------------------------------
    logic signed [15:0] level_position;
    logic signed [15:0] level_negative;
    logic               level_above;
    logic               level_below;
    logic [10:0]        delta       [TAPS];
    logic [TAPS-1:0]    delta_down;
    logic [10:0]        level_delta;
    logic               level_down;
    logic               delta_polarity;

    function automatic logic [2:0] magnitude(input logic signed [3:0] value);
        return value[3] ? 3'(-value) : value[2:0];
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            level_delta    <= '0;
            level_down     <= 1'b0;
            delta_down     <= '0;
            delta_polarity <= 1'b1;
            for (int t = 0; t < TAPS; t++)
                delta[t] <= '0;
        end else begin
            level_delta    <= init ? 11'd0 : level_multiple[magnitude(level_sum)];
            level_down     <= level_sum[3];
            delta_polarity <= sum_polarity;
            for (int t = 0; t < TAPS; t++)
                if (init)
                    delta[t] <= '0;
                else if (t == MAIN)
                    delta[t] <= (level_above || level_below) ? main_multiple[update_count] : 11'd0;
                else
                    delta[t] <= weight_multiple[magnitude(side_sum[t])];
            for (int t = 0; t < TAPS; t++)
                delta_down[t] <= (t == MAIN) ? level_above : side_sum[t][3];
        end
    end

    // ------------------------------------------------------------------------
    // Stage 3: accumulators
    // ------------------------------------------------------------------------
    // Weights saturate by overflow of 14 bits, just short of 32 codes, and
    // the code applied is clamped to 31. Levels saturate at 16 bits.
    logic signed [13:0] accumulator [TAPS];
    logic signed [14:0] weight_sum  [TAPS];
    logic signed [16:0] level_sum_next;
    logic signed [15:0] level_chosen;

    for (genvar t = 0; t < TAPS; t++) begin : accumulate
        assign weight_sum[t] = delta_down[t] ? 15'(accumulator[t]) - signed'({4'b0, delta[t]})
                                             : 15'(accumulator[t]) + signed'({4'b0, delta[t]});
    end

    assign level_chosen   = delta_polarity ? level_position : level_negative;
    assign level_sum_next = level_down ? 17'(level_chosen) - signed'({6'b0, level_delta})
                                       : 17'(level_chosen) + signed'({6'b0, level_delta});

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int t = 0; t < TAPS; t++)
                accumulator[t] <= '0;
            level_position <= '0;
            level_negative <= '0;
        end else if (init) begin
            for (int t = 0; t < TAPS; t++)
                accumulator[t] <= (t == MAIN) ? signed'({start_main, 8'b0}) : 14'sd0;
            level_position <=  signed'({2'b0, level_reference, 7'b0});
            level_negative <= -signed'({2'b0, level_reference, 7'b0});
        end else if (enable) begin
            for (int t = 0; t < TAPS; t++)
                if (weight_sum[t][14] != weight_sum[t][13])
                    accumulator[t] <= weight_sum[t][14] ? -14'sd8192 : 14'sd8191;
                else
                    accumulator[t] <= weight_sum[t][13:0];
            if (level_sum_next[16] != level_sum_next[15]) begin
                if (delta_polarity)
                    level_position <= level_sum_next[16] ? -16'sd32768 : 16'sd32767;
                else
                    level_negative <= level_sum_next[16] ? -16'sd32768 : 16'sd32767;
            end else if (delta_polarity)
                level_position <= level_sum_next[15:0];
            else
                level_negative <= level_sum_next[15:0];
        end
    end

    assign level_high = level_position;
    assign level_low  = level_negative;

    // ------------------------------------------------------------------------
    // Weights applied, rounded to the nearest code
    // ------------------------------------------------------------------------
    logic signed [6:0] rounded [TAPS];

    for (genvar t = 0; t < TAPS; t++) begin : applied
        assign rounded[t] = 7'((15'(accumulator[t]) + 15'sd128) >>> 8);
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            weights <= '0;
        else
            for (int t = 0; t < TAPS; t++)
                if (rounded[t] > 7'sd31)
                    weights[6*t +: 6] <= 6'sd31;
                else if (rounded[t] < -7'sd31)
                    weights[6*t +: 6] <= -6'sd31;
                else
                    weights[6*t +: 6] <= rounded[t][5:0];
    end

    assign main_weight = weights[6*MAIN +: 6];

    // ------------------------------------------------------------------------
    // Thresholds
    // ------------------------------------------------------------------------
    // c = (L+ + L-)/2 and 2L/3 = (L+ - L-)/3, the division taken as
    // x*85*257/65536 over three stages. Codes round to nearest and saturate.
    // The error slicer's code takes two stages, the data thresholds five.
    logic signed [16:0] level_total;
    logic signed [16:0] level_span;
    logic signed [15:0] error_level;
    logic signed [19:0] span_5;
    logic signed [23:0] span_80;
    logic signed [16:0] centre_2;
    logic signed [24:0] span_85;
    logic signed [16:0] centre_3;
    logic signed [17:0] third;
    logic signed [16:0] centre_4;
    logic signed [18:0] high_raw;
    logic signed [18:0] low_raw;
    logic signed [18:0] middle_raw;
    logic signed [16:0] level_target;

    function automatic logic [7:0] code_of(input logic signed [18:0] value);
        logic signed [10:0] code;
        code = 11'((value + 19'sd128) >>> 8);
        if (code[10:7] != 4'b0000 && code[10:7] != 4'b1111)
            return code[10] ? 8'h80 : 8'h7F;
        return code[7:0];
    endfunction

    assign level_target = signed'({1'b0, level_reference, 9'b0});

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            level_total <= '0;
            level_span  <= '0;
            error_level <= '0;
            level_above <= 1'b0;
            level_below <= 1'b0;
            span_5      <= '0;
            span_80     <= '0;
            centre_2    <= '0;
            span_85     <= '0;
            centre_3    <= '0;
            third       <= '0;
            centre_4    <= '0;
            high_raw    <= '0;
            low_raw     <= '0;
            middle_raw  <= '0;
            thresholds  <= '0;
        end else begin
            level_total <= 17'(level_position) + 17'(level_negative);
            level_span  <= 17'(level_position) - 17'(level_negative);
            error_level <= polarity ? level_position : level_negative;

            level_above <= level_span > level_target;
            level_below <= level_span < level_target;
            span_5      <= 20'(level_span) + (20'(level_span) <<< 2);
            span_80     <= (24'(level_span) <<< 4) + (24'(level_span) <<< 6);
            centre_2    <= level_total;

            span_85     <= 25'(span_5) + 25'(span_80);
            centre_3    <= centre_2;

            third       <= 18'((26'(span_85) + 26'(span_85 >>> 8)) >>> 8);
            centre_4    <= centre_3;

            high_raw    <= (19'(centre_4) >>> 1) + 19'(third);
            low_raw     <= (19'(centre_4) >>> 1) - 19'(third);
            middle_raw  <= 19'(centre_4) >>> 1;

            thresholds  <= {code_of(19'(error_level)), code_of(high_raw),
                            code_of(middle_raw), code_of(low_raw)};
        end
    end

endmodule
