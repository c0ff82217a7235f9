// ============================================================================
// bench_top.sv    rx_logic with its outputs gathered for the bench
// ============================================================================

module bench_top (
    input  logic         clk250,
    input  logic         rst,
    input  logic [27:0]  demux,
    input  logic [5:0]   reg_address,
    input  logic [31:0]  reg_write_data,
    input  logic         reg_write_enable,
    output logic [31:0]  reg_read_data,
    output logic [127:0] probe
);

    logic [5:0]  weight [5];
    logic [7:0]  code   [7];
    logic [31:0] word;
    logic        word_valid;
    logic [2:0]  state;
    logic        cal_fail;
    logic        trim_timeout;
    logic        lms_timeout;
    logic        check_timeout;
    logic        prbs_lock;
    logic        link_up;

    rx_logic logic_under_test (
        .clk250           (clk250),
        .rst              (rst),
        .demux            (demux),
        .weight_0         (weight[0]),
        .weight_1         (weight[1]),
        .weight_2         (weight[2]),
        .weight_3         (weight[3]),
        .weight_4         (weight[4]),
        .code_even_low    (code[0]),
        .code_even_mid    (code[1]),
        .code_even_high   (code[2]),
        .code_even_error  (code[3]),
        .code_odd_low     (code[4]),
        .code_odd_mid     (code[5]),
        .code_odd_high    (code[6]),
        .word             (word),
        .word_valid       (word_valid),
        .state            (state),
        .cal_fail         (cal_fail),
        .trim_timeout     (trim_timeout),
        .lms_timeout      (lms_timeout),
        .check_timeout    (check_timeout),
        .prbs_lock        (prbs_lock),
        .link_up          (link_up),
        .reg_address      (reg_address),
        .reg_write_data   (reg_write_data),
        .reg_write_enable (reg_write_enable),
        .reg_read_data    (reg_read_data)
    );

    // Probe fields, low bit first: weights, codes, word, word_valid, state, flags
    assign probe = {link_up, prbs_lock, check_timeout, lms_timeout, trim_timeout, cal_fail,
                    state, word_valid, word,
                    code[6], code[5], code[4], code[3], code[2], code[1], code[0],
                    weight[4], weight[3], weight[2], weight[1], weight[0]};

endmodule
