`timescale 1ns / 1ps

module rinsetrim_decode (
    input  logic [3:0]  last_cell,
    input  logic        wrap,
    input  logic [3:0]  cal_cell,
    input  logic        calibrating,
    input  logic        sample,
    output logic [15:0] dat,
    output logic [15:0] cal,
    output logic [15:0] smp
);

    logic [15:0] after_cal, up_to_last;
    logic [3:0]  cell_low, cell_high, sample_high;

    // Cells cal_cell + 1 to last_cell are on, modulo 16, and none when the two are equal. Without a
    // wrap a cell must pass both bounds, and with one either bound will do, which is a majority.
    always_comb begin
        for (int j = 0; j < 16; j++) begin
            after_cal[j]  = (4'(j) > cal_cell);
            up_to_last[j] = (4'(j) <= last_cell);
            dat[j]        = (after_cal[j] & up_to_last[j]) | (wrap & (after_cal[j] | up_to_last[j]));
        end
    end

    // one-hot CAL and SMP from a shared predecode
    for (genvar k = 0; k < 4; k++) begin : predecode
        assign cell_low[k]    = (cal_cell[1:0] == 2'(k));
        assign cell_high[k]   = (cal_cell[3:2] == 2'(k)) && calibrating;
        assign sample_high[k] = cell_high[k] && sample;
    end
    for (genvar j = 0; j < 16; j++) begin : cells
        assign cal[j] = cell_low[j % 4] && cell_high[j / 4];
        assign smp[j] = cell_low[j % 4] && sample_high[j / 4];
    end

endmodule
