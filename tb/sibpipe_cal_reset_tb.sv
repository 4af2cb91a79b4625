// ------------------------------------------------------------------------
// sibpipe_cal_reset_tb.sv   reset test of the calibration logic
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sibpipe_cal_reset_tb;

    localparam real PERIOD  = 200.0;
    localparam int  FILLING = 8;
    localparam int  WATCHED = 64;

    logic               clk;
    logic               rst_n;
    logic [1:0]         d1;
    logic [1:0]         d2;
    logic [1:0]         d3;
    logic [1:0]         d4;
    logic [1:0]         d5;
    logic [1:0]         d6;
    logic [1:0]         d7;
    logic [1:0]         d8;
    logic [2:0]         t;
    logic               swap_en;
    logic               cal_en;
    logic               n1;
    logic               n2;
    logic signed [11:0] dout;
    logic signed [15:0] dc1;
    logic signed [15:0] dc2;
    logic               valid;

    sibpipe_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .d1      (d1),
        .d2      (d2),
        .d3      (d3),
        .d4      (d4),
        .d5      (d5),
        .d6      (d6),
        .d7      (d7),
        .d8      (d8),
        .t       (t),
        .swap_en (swap_en),
        .cal_en  (cal_en),
        .n1      (n1),
        .n2      (n2),
        .dout    (dout),
        .dc1     (dc1),
        .dc2     (dc2),
        .valid   (valid)
    );

    // --------------------------------------------------------------------
    // Clock and stimulus
    // --------------------------------------------------------------------
    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Decisions change 2 ns after each edge, once the inputs are known
    logic known;
    int   seed;

    initial begin
        known = 1'b0;
        seed  = 29;
    end

    always @(clk) begin
        #2;
        if (known) begin
            {d1, d2, d3, d4} = 8'($random(seed));
            {d5, d6, d7, d8} = 8'($random(seed));
            t                = 3'($random(seed));
        end
    end

    // --------------------------------------------------------------------
    // Unknown output bits
    // --------------------------------------------------------------------
    int unknown;
    int checks;

    function automatic int count_unknown(input logic [46:0] outputs);
        count_unknown = 0;
        for (int i = 0; i < 47; i++)
            if ($isunknown(outputs[i]))
                count_unknown++;
    endfunction

    task automatic check();
        unknown += count_unknown({n1, n2, valid, dout, dc1, dc2});
        checks++;
    endtask

    // --------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------
    initial begin
        unknown = 0;
        checks  = 0;

        // Power-up: every input unknown for two periods
        rst_n   = 1'bx;
        swap_en = 1'bx;
        cal_en  = 1'bx;
        {d1, d2, d3, d4, d5, d6, d7, d8, t} = 'x;
        #(2 * PERIOD);

        // Known inputs, LMS running
        known   = 1'b1;
        swap_en = 1'b1;
        cal_en  = 1'b1;
        #(PERIOD / 4);

        // Reset held across two rising and two falling edges
        rst_n = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        #(PERIOD / 8);
        check();

        // After the pipeline has filled
        repeat (FILLING) @(posedge clk);
        repeat (WATCHED) begin
            @(posedge clk);
            #(PERIOD / 4);
            check();
        end

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
