// ============================================================================
// reset_test.sv    Outputs of rx_logic held in reset
// ============================================================================
// The demux bits and write data stay unknown throughout, so that no output
// may take its value from them while reset is asserted.

`timescale 1ns / 1ps

module reset_test;

    logic        clk250           = 1'b0;
    logic        rst              = 1'b0;
    logic [27:0] demux            = 'x;
    logic [5:0]  reg_address      = '0;
    logic [31:0] reg_write_data   = 'x;
    logic        reg_write_enable = 1'b0;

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
    logic [31:0] reg_read_data;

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

    localparam int WIDTH = 5*6 + 7*8 + 32 + 1 + 3 + 6 + 32;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown;

    assign outputs = {weight[0], weight[1], weight[2], weight[3], weight[4],
                      code[0], code[1], code[2], code[3], code[4], code[5], code[6],
                      word, word_valid, state,
                      cal_fail, trim_timeout, lms_timeout, check_timeout, prbs_lock, link_up,
                      reg_read_data};

    always #2 clk250 = ~clk250;

    task automatic sample();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    int count;

    initial begin
        unknown = '0;
        #1 rst = 1'b1;
        #0.5 sample();
        repeat (4) @(negedge clk250);
        sample();
        for (int address = 0; address < 64; address++) begin
            reg_address = 6'(address);
            #0.1 sample();
        end
        count = 0;
        for (int i = 0; i < WIDTH; i++)
            count += int'(unknown[i]);
        $display("reset_output_bits = %0d", WIDTH);
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
