`timescale 1ns / 1ps

module tb_seq_reset;

    localparam real PERIOD = 10.0;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        resetn = 1'bx;
    logic [1:0]  range_sel = 2'bxx;
    logic [7:0]  d = 8'bx;
    logic [15:0] dat, cal, smp;
    logic [3:0]  lsb;
    logic        pre, ready, boost;
    logic [1:0]  rsel;

    logic [56:0] unknown = '0;
    logic        armed = 1'b0;
    int          checks = 0;

    rinsetrim_logic dut (
        .clk       (clk),
        .resetn    (resetn),
        .range_sel (range_sel),
        .d         (d),
        .dat       (dat),
        .cal       (cal),
        .smp       (smp),
        .lsb       (lsb),
        .pre       (pre),
        .ready     (ready),
        .boost     (boost),
        .rsel      (rsel)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // every output bit that is ever X or Z once reset has been asserted
    task automatic check(input string where);
        logic [56:0] outputs = {dat, cal, smp, lsb, pre, ready, boost, rsel};
        checks++;
        for (int k = 0; k < 57; k++) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1 && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("UNKNOWN %0t %s: output bit %0d of {dat, cal, smp, lsb, pre, ready, boost, rsel} is %b", $time, where, k,
                         outputs[k]);
            end
        end
    endtask

    always @(negedge clk) if (armed) check("clock low");
    always @(dat, cal, smp, lsb, pre, ready, boost, rsel) if (armed) #0.5 check("output change");

    initial begin
        // EN low with the inputs and the registers still unknown
        #13 resetn = 1'b0;
        #1 armed = 1'b1;
        check("EN low");
        repeat (4) @(posedge clk);

        // again with CLK stopped
        @(negedge clk) clock_on = 1'b0;
        #30 check("EN low, CLK stopped");
        #20 clock_on = 1'b1;
        repeat (2) @(posedge clk);

        // released with known inputs, then through the whole wake-up and a rotation
        @(negedge clk);
        d = 8'h5a;
        range_sel = 2'd3;
        #1 resetn = 1'b1;
        repeat (3 + rinsetrim_pkg::BIAS_CLOCKS + 16 * (rinsetrim_pkg::wake_clocks(2'd3) + rinsetrim_pkg::RUN_CLOCKS) + 5) begin
            @(negedge clk);
            #0.2 d = $urandom;
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
