// ============================================================================
// lms.sv    Sign-sign LMS of tap weights and levels
// ============================================================================
// Weights and levels are held with 8 fraction bits below a code. Each cycle
// takes the updates of its four even samples together, and the sums pass two
// register stages before they reach the accumulators.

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
    localparam logic signed [16:0] WEIGHT_LIMIT = 17'sd7936;    // 31 codes
    localparam logic signed [17:0] LEVEL_LIMIT  = 18'sd32767;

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

    assign window_end = enable && window_count >= window_cycles - 16'd1;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            polarity     <= 1'b1;
            window_count <= '0;
            blank        <= 4'(BLANK);
            main_low     <= '0;
            main_high    <= '0;
            main_range   <= '0;
        end else if (init) begin
            polarity     <= 1'b1;
            window_count <= '0;
            blank        <= 4'(BLANK);
            main_low     <= signed'(start_main);
            main_high    <= signed'(start_main);
            main_range   <= {start_main, start_main};
        end else if (window_end) begin
            polarity     <= ~polarity;
            window_count <= '0;
            blank        <= 4'(BLANK);
            main_range   <= {main_high, main_low};
            main_low     <= main_weight;
            main_high    <= main_weight;
        end else if (enable) begin
            window_count <= window_count + 16'd1;
            if (blank != '0)
                blank <= blank - 4'd1;
            if (main_weight < main_low)
                main_low <= main_weight;
            if (main_weight > main_high)
                main_high <= main_weight;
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
    logic [2:0]  update_count;
    logic signed [3:0] level_sum;
    logic signed [3:0] side_sum [TAPS];

    assign active = enable && !freeze && blank == '0 && !window_end;

    function automatic logic [2:0] count_of(input logic [3:0] value);
        return {2'b0, value[0]} + {2'b0, value[1]} + {2'b0, value[2]} + {2'b0, value[3]};
    endfunction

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
    assign update_count  = count_of(eligible);
    assign level_sum     = signed'({count_of(level_up), 1'b0}) - signed'({1'b0, update_count});

    for (genvar t = 0; t < TAPS; t++) begin : sums
        assign side_sum[t] = signed'({count_of(side_up[t]), 1'b0}) - signed'({1'b0, update_count});
    end

    logic signed [3:0] level_sum_q;
    logic signed [3:0] side_sum_q [TAPS];
    logic [2:0]  update_count_q;
    logic        update_polarity;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            level_sum_q     <= '0;
            update_count_q  <= '0;
            update_polarity <= 1'b1;
            for (int t = 0; t < TAPS; t++)
                side_sum_q[t] <= '0;
        end else if (init) begin
            level_sum_q     <= '0;
            update_count_q  <= '0;
            update_polarity <= 1'b1;
            for (int t = 0; t < TAPS; t++)
                side_sum_q[t] <= '0;
        end else begin
            level_sum_q     <= level_sum;
            update_count_q  <= update_count;
            update_polarity <= polarity;
            for (int t = 0; t < TAPS; t++)
                side_sum_q[t] <= side_sum[t];
        end
    end

    // ------------------------------------------------------------------------
    // Stage 2: steps
    // ------------------------------------------------------------------------
    // The main tap's step is held to an eighth of the side taps' at most, so
    // that w2 does not dither with the level.
    logic signed [15:0] level_position;
    logic signed [15:0] level_negative;
    logic signed [16:0] level_span;
    logic signed [16:0] level_target;
    logic [7:0]  main_used;
    logic signed [12:0] level_delta;
    logic signed [12:0] side_delta [TAPS];
    logic signed [12:0] main_delta;
    logic        delta_polarity;

    assign level_span   = 17'(level_position) - 17'(level_negative);
    assign level_target = signed'({1'b0, level_reference, 9'b0});
    assign main_used    = (main_step > {3'b0, weight_step[7:3]}) ? {3'b0, weight_step[7:3]} : main_step;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            level_delta    <= '0;
            main_delta     <= '0;
            delta_polarity <= 1'b1;
            for (int t = 0; t < TAPS; t++)
                side_delta[t] <= '0;
        end else if (init) begin
            level_delta    <= '0;
            main_delta     <= '0;
            delta_polarity <= 1'b1;
            for (int t = 0; t < TAPS; t++)
                side_delta[t] <= '0;
        end else begin
            delta_polarity <= update_polarity;
            level_delta    <= 13'(level_sum_q) * signed'({5'b0, level_step});
            for (int t = 0; t < TAPS; t++)
                side_delta[t] <= 13'(side_sum_q[t]) * signed'({5'b0, weight_step});
            if (level_span > level_target)
                main_delta <= -(signed'({10'b0, update_count_q}) * signed'({5'b0, main_used}));
            else if (level_span < level_target)
                main_delta <= signed'({10'b0, update_count_q}) * signed'({5'b0, main_used});
            else
                main_delta <= '0;
        end
    end

    // ------------------------------------------------------------------------
    // Stage 3: accumulators
    // ------------------------------------------------------------------------
    logic signed [15:0] accumulator [TAPS];
    logic signed [16:0] weight_sum  [TAPS];
    logic signed [15:0] weight_next [TAPS];
    logic signed [17:0] level_sum_next;
    logic signed [15:0] level_next;

    for (genvar t = 0; t < TAPS; t++) begin : accumulate
        assign weight_sum[t]  = 17'(accumulator[t]) + 17'((t == MAIN) ? main_delta : side_delta[t]);
        assign weight_next[t] = (weight_sum[t] > WEIGHT_LIMIT)  ? 16'(WEIGHT_LIMIT)
                              : (weight_sum[t] < -WEIGHT_LIMIT) ? 16'(-WEIGHT_LIMIT)
                              : weight_sum[t][15:0];
    end

    assign level_sum_next = 18'(delta_polarity ? level_position : level_negative) + 18'(level_delta);
    assign level_next     = (level_sum_next > LEVEL_LIMIT)  ? 16'(LEVEL_LIMIT)
                          : (level_sum_next < -LEVEL_LIMIT) ? 16'(-LEVEL_LIMIT)
                          : level_sum_next[15:0];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int t = 0; t < TAPS; t++)
                accumulator[t] <= '0;
            level_position <= '0;
            level_negative <= '0;
        end else if (init) begin
            for (int t = 0; t < TAPS; t++)
                accumulator[t] <= (t == MAIN) ? 16'(signed'({start_main, 8'b0})) : 16'sd0;
            level_position <=  signed'({2'b0, level_reference, 7'b0});
            level_negative <= -signed'({2'b0, level_reference, 7'b0});
        end else begin
            for (int t = 0; t < TAPS; t++)
                accumulator[t] <= weight_next[t];
            if (delta_polarity)
                level_position <= level_next;
            else
                level_negative <= level_next;
        end
    end

    assign level_high = level_position;
    assign level_low  = level_negative;

    // ------------------------------------------------------------------------
    // Weights applied, rounded to the nearest code
    // ------------------------------------------------------------------------
    logic signed [15:0] rounded [TAPS];

    for (genvar t = 0; t < TAPS; t++) begin : applied
        assign rounded[t]        = (accumulator[t] + 16'sd128) >>> 8;
        assign weights[6*t +: 6] = rounded[t][5:0];
    end

    assign main_weight = rounded[MAIN][5:0];

    // ------------------------------------------------------------------------
    // Thresholds
    // ------------------------------------------------------------------------
    // c = (L+ + L-)/2 and 2L/3 = (L+ - L-)/3, the division taken as
    // x*85*257/65536 over two stages. Codes round to nearest and saturate.
    logic signed [16:0] level_total;
    logic signed [16:0] span_q;
    logic signed [15:0] error_level;
    logic signed [24:0] span_85;
    logic signed [15:0] centre_2;
    logic signed [15:0] error_2;
    logic signed [17:0] third;
    logic signed [15:0] centre_3;
    logic signed [15:0] error_3;

    function automatic logic [7:0] code_of(input logic signed [17:0] value);
        logic signed [17:0] code;
        code = (value + 18'sd128) >>> 8;
        if (code > 18'sd127)
            return 8'h7F;
        else if (code < -18'sd128)
            return 8'h80;
        else
            return code[7:0];
    endfunction

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            level_total <= '0;
            span_q      <= '0;
            error_level <= '0;
            span_85     <= '0;
            centre_2    <= '0;
            error_2     <= '0;
            third       <= '0;
            centre_3    <= '0;
            error_3     <= '0;
            thresholds  <= '0;
        end else begin
            level_total <= 17'(level_position) + 17'(level_negative);
            span_q      <= level_span;
            error_level <= polarity ? level_position : level_negative;

            span_85     <= 25'(span_q) + (25'(span_q) <<< 2) + (25'(span_q) <<< 4) + (25'(span_q) <<< 6);
            centre_2    <= 16'(level_total >>> 1);
            error_2     <= error_level;

            third       <= 18'((34'(span_85) + (34'(span_85) <<< 8)) >>> 16);
            centre_3    <= centre_2;
            error_3     <= error_2;

            thresholds  <= {code_of(18'(error_3)),
                            code_of(18'(centre_3) + third),
                            code_of(18'(centre_3)),
                            code_of(18'(centre_3) - third)};
        end
    end

endmodule
