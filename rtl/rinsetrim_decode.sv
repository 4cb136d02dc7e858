`timescale 1ns / 1ps

module rinsetrim_decode (
    input  logic [7:0]  code,
    input  logic [3:0]  cal_cell,
    input  logic        calibrating,
    input  logic        sample,
    output logic [15:0] dat,
    output logic [15:0] cal,
    output logic [15:0] smp,
    output logic [3:0]  lsb
);

    logic [15:0] thermometer;
    logic [15:0] rotated [5];
    logic [3:0]  cell_low, cell_high, sample_high;

    // line k + 1 is on for k below the MSB nibble; line 16 is never on
    always_comb begin
        for (int k = 0; k < 16; k++) thermometer[k] = (4'(k) < code[7:4]);
    end

    // cell j serves line ((j - cal_cell - 1) mod 16) + 1: rotate left by one, then by cal_cell
    assign rotated[0] = {thermometer[14:0], thermometer[15]};
    for (genvar stage = 0; stage < 4; stage++) begin : rotate
        localparam int STEP = 1 << stage;
        assign rotated[stage + 1] = cal_cell[stage]
            ? {rotated[stage][15 - STEP:0], rotated[stage][15:16 - STEP]}
            : rotated[stage];
    end
    assign dat = rotated[4];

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

    assign lsb = code[3:0];

endmodule
