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

    logic [31:0]  reg_read_data;
    logic [127:0] probe;

    bench_top logic_under_test (
        .clk250           (clk250),
        .rst              (rst),
        .demux            (demux),
        .reg_address      (reg_address),
        .reg_write_data   (reg_write_data),
        .reg_write_enable (reg_write_enable),
        .reg_read_data    (reg_read_data),
        .probe            (probe)
    );

    localparam int WIDTH = $bits(probe) + $bits(reg_read_data);

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown;

    assign outputs = {probe, reg_read_data};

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
