`timescale 1ns / 1ps

module rinsetrim_logic (
    input  logic        clk,
    input  logic        resetn,
    input  logic [1:0]  range_sel,
    input  logic [7:0]  d,
    output logic [15:0] dat,
    output logic [15:0] cal,
    output logic [15:0] smp,
    output logic [3:0]  lsb,
    output logic        pre,
    output logic        ready,
    output logic        boost,
    output logic [1:0]  rsel
);

    logic       reset_sync;
    logic [1:0] range_now;
    logic [3:0] last_cell;
    logic       wrap;
    logic [3:0] cal_cell, cal_cell_next;
    logic       calibrating;
    logic       sample;

    rinsetrim_reset_sync reset_stage (
        .clk    (clk),
        .resetn (resetn),
        .run    (reset_sync)
    );

    rinsetrim_input_reg input_stage (
        .clk           (clk),
        .resetn        (resetn),
        .d             (d),
        .range_sel     (range_sel),
        .cal_cell_next (cal_cell_next),
        .lsb           (lsb),
        .last_cell     (last_cell),
        .wrap          (wrap),
        .range_now     (range_now)
    );

    rinsetrim_sequencer sequencer (
        .clk           (clk),
        .resetn        (resetn),
        .run           (reset_sync),
        .range_now     (range_now),
        .cal_cell      (cal_cell),
        .cal_cell_next (cal_cell_next),
        .calibrating   (calibrating),
        .sample        (sample),
        .pre           (pre),
        .ready         (ready),
        .boost         (boost),
        .range_used    (rsel)
    );

    rinsetrim_decode decode (
        .last_cell   (last_cell),
        .wrap        (wrap),
        .cal_cell    (cal_cell),
        .calibrating (calibrating),
        .sample      (sample),
        .dat         (dat),
        .cal         (cal),
        .smp         (smp)
    );

endmodule
