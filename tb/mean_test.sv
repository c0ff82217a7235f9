// ============================================================================
// mean_test.sv    Block means of the LMS hand-over
// ============================================================================
// Each tap steps through a pattern whose mean lies at least 0.2 of a code
// from a rounding boundary, so that the block's alignment cannot decide it.

`timescale 1ns / 1ps

module mean_test;

    logic        clk     = 1'b0;
    logic        rst     = 1'b1;
    logic        init    = 1'b0;
    logic        enable  = 1'b0;
    logic [29:0] weights = '0;
    logic [29:0] means;
    logic        valid;

    lms_mean means_under_test (
        .clk     (clk),
        .rst     (rst),
        .init    (init),
        .enable  (enable),
        .weights (weights),
        .means   (means),
        .valid   (valid)
    );

    always #2 clk = ~clk;

    // Patterns and their means
    //   tap 0    -8 three cycles in four, -7 the fourth    -7.75
    //   tap 1    31                                         31
    //   tap 2    -3 in 1000 cycles of 4096, else -2         -2.244
    //   tap 3    -3 three cycles in seven, else 0           -1.286
    //   tap 4    1 in 3000 cycles of 4096, else 0           0.732
    function automatic logic [29:0] pattern(input int cycle);
        logic signed [5:0] tap [5];
        tap[0] = (cycle % 4 == 3) ? -6'sd7 : -6'sd8;
        tap[1] = 6'sd31;
        tap[2] = (cycle % 4096 < 1000) ? -6'sd3 : -6'sd2;
        tap[3] = (cycle % 7 < 3) ? -6'sd3 : 6'sd0;
        tap[4] = (cycle % 4096 < 3000) ? 6'sd1 : 6'sd0;
        return {tap[4], tap[3], tap[2], tap[1], tap[0]};
    endfunction

    initial begin
        repeat (3) @(negedge clk);
        rst = 1'b0;
        init = 1'b1;
        @(negedge clk);
        init   = 1'b0;
        enable = 1'b1;
        for (int cycle = 0; cycle < 3 * 4096; cycle++) begin
            weights = pattern(cycle);
            @(negedge clk);
        end
        $display("mean_valid = %0d", valid);
        for (int t = 0; t < 5; t++)
            $display("mean_%0d = %0d", t, $signed(means[6*t +: 6]));
        $finish;
    end

endmodule
