// ============================================================================
// rx_logic.sv    Receive logic of the crest-delay lane
// ============================================================================
// Tap weights leave as sign and magnitude (bit 5 set for a negative weight),
// as the tap transconductors take them; slicer codes as two's complement.

module rx_logic (
    input  logic        clk250,
    input  logic        rst,
    input  logic [27:0] demux,

    output logic [5:0]  weight_0,
    output logic [5:0]  weight_1,
    output logic [5:0]  weight_2,
    output logic [5:0]  weight_3,
    output logic [5:0]  weight_4,
    output logic [7:0]  code_even_low,
    output logic [7:0]  code_even_mid,
    output logic [7:0]  code_even_high,
    output logic [7:0]  code_even_error,
    output logic [7:0]  code_odd_low,
    output logic [7:0]  code_odd_mid,
    output logic [7:0]  code_odd_high,
    output logic [31:0] word,
    output logic        word_valid,
    output logic [2:0]  state,
    output logic        cal_fail,
    output logic        trim_timeout,
    output logic        lms_timeout,
    output logic        check_timeout,
    output logic        prbs_lock,
    output logic        link_up,

    input  logic [5:0]  reg_address,
    input  logic [31:0] reg_write_data,
    input  logic        reg_write_enable,
    output logic [31:0] reg_read_data
);

    // ------------------------------------------------------------------------
    // Demux capture
    // ------------------------------------------------------------------------
    logic [27:0] decisions;

    always_ff @(posedge clk250 or posedge rst) begin
        if (rst)
            decisions <= '0;
        else
            decisions <= demux;
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic        auto_start;
    logic        long_sequence;
    logic        freeze;
    logic        loopback;
    logic        restart;
    logic [6:0]  level_reference;
    logic [7:0]  weight_step;
    logic [7:0]  main_step;
    logic [3:0]  level_step;
    logic [15:0] window_cycles;
    logic [5:0]  start_main;
    logic [2:0]  main_tap;
    logic [5:0]  main_target;
    logic [15:0] reset_cycles;
    logic [23:0] bias_cycles;
    logic [23:0] trim_limit;
    logic [23:0] adapt_minimum;
    logic [23:0] adapt_limit;
    logic [23:0] check_limit;
    logic [15:0] check_words;
    logic [15:0] status;

    logic [29:0] weights;
    logic [55:0] codes;
    logic [55:0] trims;
    logic [15:0] level_high;
    logic [15:0] level_low;
    logic [11:0] main_range;
    logic [31:0] checked_words;
    logic [31:0] error_words;
    logic [31:0] error_bits;
    logic [31:0] pattern;
    logic [15:0] clean_run;

    regs registers (
        .clk             (clk250),
        .rst             (rst),
        .address         (reg_address),
        .write_data      (reg_write_data),
        .write_enable    (reg_write_enable),
        .read_data       (reg_read_data),
        .auto_start      (auto_start),
        .long_sequence   (long_sequence),
        .freeze          (freeze),
        .loopback        (loopback),
        .restart         (restart),
        .level_reference (level_reference),
        .weight_step     (weight_step),
        .main_step       (main_step),
        .level_step      (level_step),
        .window_cycles   (window_cycles),
        .start_main      (start_main),
        .main_tap        (main_tap),
        .main_target     (main_target),
        .reset_cycles    (reset_cycles),
        .bias_cycles     (bias_cycles),
        .trim_limit      (trim_limit),
        .adapt_minimum   (adapt_minimum),
        .adapt_limit     (adapt_limit),
        .check_limit     (check_limit),
        .check_words     (check_words),
        .status          (status),
        .weights         (weights),
        .codes           (codes),
        .trims           (trims),
        .level_high      (level_high),
        .level_low       (level_low),
        .main_range      (main_range),
        .checked_words   (checked_words),
        .error_words     (error_words),
        .error_bits      (error_bits),
        .pattern         (pattern),
        .clean_run       (clean_run)
    );

    // ------------------------------------------------------------------------
    // Word and PRBS checker
    // ------------------------------------------------------------------------
    logic [15:0] levels;
    logic        checker_clear;
    logic        checker_clean;

    rx_word assembly (
        .clk        (clk250),
        .rst        (rst),
        .decisions  (decisions),
        .levels     (levels),
        .word       (word),
        .word_valid (word_valid)
    );

    prbs pattern_check (
        .clk           (clk250),
        .rst           (rst),
        .long_sequence (long_sequence),
        .loopback      (loopback),
        .word          (word),
        .word_valid    (word_valid),
        .clear         (checker_clear),
        .window_words  (check_words),
        .pattern       (pattern),
        .lock          (prbs_lock),
        .clean         (checker_clean),
        .checked_words (checked_words),
        .error_words   (error_words),
        .error_bits    (error_bits),
        .clean_run     (clean_run)
    );

    // ------------------------------------------------------------------------
    // Sequencer, trim and LMS
    // ------------------------------------------------------------------------
    logic        trim_start;
    logic        trim_busy;
    logic        trim_done;
    logic        trim_fail;
    logic [55:0] trial;
    logic        lms_init;
    logic        lms_enable;
    logic        lms_hand_over;
    logic        taps_on;
    logic        trimming;
    logic [4:0]  done;
    logic [29:0] lms_weights;
    logic [31:0] thresholds;
    logic        polarity;
    logic        main_settled;

    sequencer control (
        .clk           (clk250),
        .rst           (rst),
        .auto_start    (auto_start),
        .restart       (restart),
        .reset_cycles  (reset_cycles),
        .bias_cycles   (bias_cycles),
        .trim_limit    (trim_limit),
        .adapt_minimum (adapt_minimum),
        .adapt_limit   (adapt_limit),
        .check_limit   (check_limit),
        .trim_done     (trim_done),
        .trim_fail     (trim_fail),
        .checker_clean (checker_clean),
        .main_settled  (main_settled),
        .state         (state),
        .running       (link_up),
        .trim_start    (trim_start),
        .lms_init      (lms_init),
        .lms_enable    (lms_enable),
        .lms_hand_over (lms_hand_over),
        .checker_clear (checker_clear),
        .taps_on       (taps_on),
        .trimming      (trimming),
        .cal_fail      (cal_fail),
        .trim_timeout  (trim_timeout),
        .lms_timeout   (lms_timeout),
        .check_timeout (check_timeout),
        .done          (done)
    );

    offset_trim calibration (
        .clk             (clk250),
        .rst             (rst),
        .start           (trim_start),
        .decisions       (decisions),
        .level_reference (level_reference),
        .busy            (trim_busy),
        .done            (trim_done),
        .cal_fail        (trim_fail),
        .trial           (trial),
        .trim            (trims)
    );

    lms adaptation (
        .clk             (clk250),
        .rst             (rst),
        .init            (lms_init),
        .enable          (lms_enable),
        .freeze          (freeze),
        .levels          (levels),
        .errors          (decisions[15:12]),
        .level_reference (level_reference),
        .weight_step     (weight_step),
        .main_step       (main_step),
        .level_step      (level_step),
        .window_cycles   (window_cycles),
        .start_main      (start_main),
        .main_tap        (main_tap),
        .main_target     (main_target),
        .hand_over       (lms_hand_over),
        .weights         (lms_weights),
        .settled         (main_settled),
        .thresholds      (thresholds),
        .level_high      (level_high),
        .level_low       (level_low),
        .main_range      (main_range),
        .polarity        (polarity)
    );

    assign status  = {trim_busy, polarity, done, checker_clean, prbs_lock,
                      check_timeout, lms_timeout, trim_timeout, cal_fail, state};

    // ------------------------------------------------------------------------
    // Slicer codes
    // ------------------------------------------------------------------------
    // Slicers 0 to 6 take the low, mid, high and error thresholds, then low,
    // mid and high again; each adds its own trim and saturates. The lower
    // nibbles add in the first stage, the upper ones in the second.
    logic [4:0] lower_sum   [7];
    logic [3:0] upper_level [7];
    logic [3:0] upper_trim  [7];

    always_ff @(posedge clk250 or posedge rst) begin
        if (rst) begin
            for (int s = 0; s < 7; s++) begin
                lower_sum[s]   <= '0;
                upper_level[s] <= '0;
                upper_trim[s]  <= '0;
            end
        end else begin
            for (int s = 0; s < 7; s++) begin
                lower_sum[s]   <= {1'b0, taps_on ? thresholds[8*(s % 4) +: 4] : 4'h0}
                                + {1'b0, trims[8*s +: 4]};
                upper_level[s] <= taps_on ? thresholds[8*(s % 4) + 4 +: 4] : 4'h0;
                upper_trim[s]  <= trims[8*s + 4 +: 4];
            end
        end
    end

    logic signed [4:0] upper_sum [7];

    for (genvar s = 0; s < 7; s++) begin : code_sums
        assign upper_sum[s] = 5'(signed'(upper_level[s])) + 5'(signed'(upper_trim[s]))
                            + 5'(lower_sum[s][4]);
    end

    // Tap weights leave as sign and magnitude
    function automatic logic [5:0] sign_magnitude(input logic [5:0] value);
        return value[5] ? {1'b1, 5'(-value)} : value;
    endfunction

    logic [29:0] weight_bits;
    logic        halted;

    // Codes hold from the cycle after the loop halts with its taps on, as
    // the data thresholds trail the levels by some thirty cycles.
    always_ff @(posedge clk250 or posedge rst) begin
        if (rst)
            halted <= 1'b0;
        else
            halted <= taps_on && !lms_enable;
    end

    always_ff @(posedge clk250 or posedge rst) begin
        if (rst) begin
            codes        <= '0;
            weights      <= '0;
            weight_bits  <= '0;
        end else begin
            for (int s = 0; s < 7; s++)
                if (trimming)
                    codes[8*s +: 8] <= trial[8*s +: 8];
                else if (halted)
                    codes[8*s +: 8] <= codes[8*s +: 8];
                else if (upper_sum[s][4] != upper_sum[s][3])
                    codes[8*s +: 8] <= upper_sum[s][4] ? 8'h80 : 8'h7F;
                else
                    codes[8*s +: 8] <= {upper_sum[s][3:0], lower_sum[s][3:0]};
            weights <= taps_on ? lms_weights : '0;
            for (int t = 0; t < 5; t++)
                weight_bits[6*t +: 6] <= taps_on ? sign_magnitude(lms_weights[6*t +: 6]) : 6'b0;
        end
    end

    assign code_even_low   = codes[7:0];
    assign code_even_mid   = codes[15:8];
    assign code_even_high  = codes[23:16];
    assign code_even_error = codes[31:24];
    assign code_odd_low    = codes[39:32];
    assign code_odd_mid    = codes[47:40];
    assign code_odd_high   = codes[55:48];
    assign weight_0        = weight_bits[5:0];
    assign weight_1        = weight_bits[11:6];
    assign weight_2        = weight_bits[17:12];
    assign weight_3        = weight_bits[23:18];
    assign weight_4        = weight_bits[29:24];

endmodule
