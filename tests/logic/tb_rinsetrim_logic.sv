`timescale 1ns / 1ps

module tb_rinsetrim_logic;

    localparam real PERIOD = 10.0;
    localparam real SETTLE = 3.0;
    localparam int  SYNC_CLOCKS = 3;

    function automatic int ready_clocks(input logic [1:0] range);
        return SYNC_CLOCKS + rinsetrim_pkg::BIAS_CLOCKS + 16 * int'(rinsetrim_pkg::wake_clocks(range));
    endfunction

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        resetn = 1'bx;
    logic [1:0]  range_sel = 2'd3;
    logic [7:0]  d = 8'd0;
    logic [15:0] dat, cal, smp;
    logic [3:0]  lsb;
    logic        pre, ready, boost;
    logic [1:0]  rsel;

    int checks = 0;
    int errors = 0;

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

    task automatic fail(input string what);
        errors++;
        $display("FAIL %0t: %s", $time, what);
    endtask

    // no unknown output once reset has been asserted and the gates have settled
    logic reset_seen = 1'b0;
    always @(negedge resetn) reset_seen <= #SETTLE 1'b1;
    always @(dat, cal, smp, lsb, pre, ready, boost, rsel, posedge clk) begin
        #0.001;
        if (reset_seen) begin
            checks++;
            if ((^{dat, cal, smp, lsb, pre, ready, boost, rsel}) === 1'bx)
                fail($sformatf("unknown output %b", {dat, cal, smp, lsb, pre, ready, boost, rsel}));
        end
    end

    // sample pulses: at least one clock wide, inside CAL, never rising at a cell change
    realtime rise_time [16];
    logic [15:0] smp_last = '0;
    int      short_cell;
    realtime short_width;
    event    short_pulse;
    always @(smp) begin
        for (int j = 0; j < 16; j++) begin
            if (smp[j] === 1'b1 && smp_last[j] !== 1'b1) rise_time[j] = $realtime;
            if (smp[j] !== 1'b1 && smp_last[j] === 1'b1) begin
                checks++;
                if ($realtime - rise_time[j] < PERIOD - 0.01) begin
                    short_cell  = j;
                    short_width = $realtime - rise_time[j];
                    -> short_pulse;
                end
            end
        end
        smp_last = smp;
    end

    // A reset or a range change clears the window and the cell count on one edge, so with gate delays a
    // cell can see a pulse of some tens of ps. It is accepted only with PRE rising on that edge, which
    // presets every hold node again.
    realtime pre_rise = -1e9;
    always @(posedge pre) pre_rise = $realtime;
    always @(short_pulse) begin
        #SETTLE;
        if (pre !== 1'b1 || $realtime - pre_rise > 2 * SETTLE)
            fail($sformatf("SMP%0d pulse of %0.2f ns", short_cell, short_width));
    end

    // READY levels of a clock or more, which only a skew in the gate netlist can break
    realtime ready_change = 0;
    logic    ready_last = 1'bx;
    always @(ready) begin
        if (ready_last !== 1'bx && ready !== 1'bx) begin
            checks++;
            if ($realtime - ready_change < PERIOD - 0.01)
                fail($sformatf("READY held %b for %0.2f ns", ready_last, $realtime - ready_change));
        end
        ready_change = $realtime;
        ready_last   = ready;
    end

    // the unit drivers retime CAL on the falling edge of CLK
    logic [15:0] cal_retimed = '0;
    always @(negedge clk) cal_retimed <= cal;

    // CAL bus never floating, dump released onto cell 0
    int releases = 0;
    always @(pre, cal_retimed) begin
        if (reset_seen && resetn === 1'b1) begin
            checks++;
            if (pre !== 1'b1 && cal_retimed == 16'd0) fail("CAL bus neither dumped nor on a cell");
        end
    end
    always @(negedge pre) begin
        if (reset_seen) begin
            releases++;
            checks++;
            if (cal_retimed !== 16'd1) fail($sformatf("PRE fell with the drivers at %b", cal_retimed));
        end
    end

    logic [15:0] cal_before;
    logic [15:0] smp_before;
    logic [7:0]  code_before;
    always @(posedge clk) begin
        cal_before  <= cal;
        smp_before  <= smp;
        code_before <= d;
    end

    always @(negedge clk) begin
        if (resetn === 1'b1 && !$isunknown({cal, cal_before, smp})) begin
            checks++;
            if ((smp & ~cal) != 0) fail("SMP outside its CAL cell");
            if (cal != cal_before && (smp & ~smp_before) != 0) fail("SMP rose at a cell change");
            if ((dat & cal) != 0) fail("a cell both on the output and on the CAL bus");
            if (ready) begin
                checks++;
                if ($countones(cal) != 1) fail("CAL not one-hot in RUN");
                if ($countones(dat) != code_before[7:4]) fail($sformatf("%0d cells on for code %0d", $countones(dat), code_before));
                if (lsb != code_before[3:0]) fail("LSB bits differ from the code");
            end
        end
    end

    // clocks from the release of reset to READY, or -1
    task automatic wake_clocks(output int clocks, input int limit);
        clocks = -1;
        for (int n = 1; n <= limit; n++) begin
            @(posedge clk);
            #1;
            if (ready) begin
                clocks = n;
                return;
            end
        end
    endtask

    task automatic expect_wake(input string what, input int expected);
        int clocks;
        wake_clocks(clocks, expected + 50);
        checks++;
        if (clocks != expected) fail($sformatf("%s: READY after %0d clocks, expected %0d", what, clocks, expected));
        else $display("PASS %s: READY after %0d clocks", what, clocks);
    endtask

    task automatic run_codes(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            d = $urandom;
        end
    endtask

    initial begin
        int clocks;
        int seed = 7;
        void'($urandom(seed));

        // power-up, reset asserted before the first edge
        #3 resetn = 1'b0;
        #1;
        checks++;
        if (pre !== 1'b1 || ready !== 1'b0 || smp !== 16'd0) fail("outputs after reset");
        #40;
        d = 8'hff;
        @(negedge clk) resetn = 1'b1;
        expect_wake("wake-up at RANGE 3", ready_clocks(2'd3));

        // full rotation with random codes
        run_codes(16 * rinsetrim_pkg::RUN_CLOCKS + 10);

        // short EN glitch between edges
        @(posedge clk);
        #2 resetn = 1'b0;
        #3 resetn = 1'b1;
        checks++;
        if (ready !== 1'b0) fail("READY survived an EN glitch");
        d = 8'hff;
        wake_clocks(clocks, 2);
        expect_wake("wake-up after an EN glitch", ready_clocks(2'd3) - 2);

        // EN low with the clock stopped
        run_codes(30);
        @(negedge clk);
        clock_on = 1'b0;
        #50 resetn = 1'b0;
        #50;
        checks++;
        if (ready !== 1'b0 || pre !== 1'b1) fail("EN low with CLK stopped left the sequencer running");
        #50 resetn = 1'b1;
        #50 clock_on = 1'b1;
        expect_wake("wake-up after EN low with CLK stopped", ready_clocks(2'd3));

        // RANGE change reruns the wake-up with the slots of RANGE 0
        run_codes(40);
        @(negedge clk) range_sel = 2'd0;
        wait (ready === 1'b0);
        expect_wake("wake-up after a change to RANGE 0, from READY falling", ready_clocks(2'd0) - SYNC_CLOCKS);
        run_codes(16 * rinsetrim_pkg::RUN_CLOCKS);

        checks++;
        if (releases != 4) fail($sformatf("PRE fell %0d times in 4 wake-ups", releases));

        $display("%0d checks, %0d errors", checks, errors);
        $display("%0d passed, %0d failed", errors == 0, errors != 0);
        $finish;
    end

endmodule
