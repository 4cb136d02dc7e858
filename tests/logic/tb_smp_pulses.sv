`timescale 1ns / 1ps

module tb_smp_pulses;

    localparam real PERIOD = 10.0;

    logic        clk = 1'b0;
    logic        resetn = 1'b0;
    logic [1:0]  range_sel = 2'd3;
    logic [7:0]  d = 8'd0;
    logic [15:0] dat, cal, smp;
    logic [3:0]  lsb;
    logic        pre, ready, boost;
    logic [1:0]  rsel;

    string   sdf_file;
    int      seed = 11;
    int      pulses = 0;
    int      short_pulses = 0;
    int      boundary_pulses = 0;
    int      unknown = 0;
    realtime shortest = 1e9;
    realtime closest = 1e9;
    realtime latest_dat = 0;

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

    initial begin
        if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);
    end

    always #(PERIOD / 2) clk = ~clk;

    // pulse widths
    realtime rise_time [16];
    logic [15:0] smp_last = '0;
    always @(smp) begin
        for (int j = 0; j < 16; j++) begin
            if (smp[j] === 1'b1 && smp_last[j] !== 1'b1) rise_time[j] = $realtime;
            if (smp[j] !== 1'b1 && smp_last[j] === 1'b1) begin
                pulses++;
                if ($realtime - rise_time[j] < shortest) shortest = $realtime - rise_time[j];
                if ($realtime - rise_time[j] < PERIOD) begin
                    short_pulses++;
                    $display("SHORT %0t: SMP%0d high for %0.3f ns", $time, j, $realtime - rise_time[j]);
                end
            end
        end
        smp_last = smp;
    end

    // Any SMP edge within half a clock of a CAL edge counts as a pulse at a slot boundary
    realtime cal_change = -1e9;
    realtime smp_change = -1e9;
    always @(cal) begin
        if (resetn === 1'b1) begin
            cal_change = $realtime;
            if (cal_change - smp_change < closest) closest = cal_change - smp_change;
            if (cal_change - smp_change < PERIOD / 2 || smp !== 16'd0) begin
                boundary_pulses++;
                $display("BOUNDARY %0t: CAL %h with SMP %h, last SMP edge %0.3f ns before", $time, cal, smp,
                         cal_change - smp_change);
            end
        end
    end
    always @(smp) begin
        if (resetn === 1'b1) begin
            smp_change = $realtime;
            if (smp_change - cal_change < closest) closest = smp_change - cal_change;
            if (smp_change - cal_change < PERIOD / 2) begin
                boundary_pulses++;
                $display("BOUNDARY %0t: SMP %h %0.3f ns after CAL changed", $time, smp, smp_change - cal_change);
            end
        end
    end

    // DAT settling, to compare with the timing report
    realtime clock_rise = 0;
    always @(posedge clk) clock_rise = $realtime;
    always @(dat) if (resetn === 1'b1 && $realtime - clock_rise > latest_dat) latest_dat = $realtime - clock_rise;

    logic [56:0] outputs;
    always @(negedge clk) begin
        outputs = {dat, cal, smp, lsb, pre, ready, boost, rsel};
        if (resetn === 1'b1) begin
            for (int k = 0; k < 57; k++) begin
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                    unknown++;
                    break;
                end
            end
        end
    end

    initial begin
        void'($urandom(seed));
        #43 @(negedge clk) resetn = 1'b1;

        // the wake-up, then a whole rotation in RUN
        repeat (3 + rinsetrim_pkg::BIAS_CLOCKS + 16 * (rinsetrim_pkg::wake_clocks(2'd3) + rinsetrim_pkg::RUN_CLOCKS) + 10) begin
            @(negedge clk);
            #0.1 d = $urandom;
        end

        $display("pulses = %0d", pulses);
        $display("short_pulses = %0d", short_pulses);
        $display("boundary_pulses = %0d", boundary_pulses);
        $display("unknown_clocks = %0d", unknown);
        $display("shortest_pulse_ns = %0.3f", shortest);
        $display("closest_edges_ns = %0.3f", closest);
        $display("latest_dat_ns = %0.3f", latest_dat);
        $finish;
    end

endmodule
