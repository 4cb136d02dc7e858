`timescale 1ns / 1ps

module rinsetrim_input_reg (
    input  logic       clk,
    input  logic       resetn,
    input  logic [7:0] d,
    input  logic [1:0] range_sel,
    input  logic [3:0] cal_cell_next,
    output logic [3:0] lsb,
    output logic [3:0] last_cell,
    output logic       wrap,
    output logic [1:0] range_now
);

    logic [1:0] range_first;

    // The MSB nibble is stored as the last cell it turns on, counted from the cell after the one under
    // calibration. The add is done here because the decode after the register must reach DAT within
    // half a clock.
    always_ff @(posedge clk or negedge resetn) begin
        if (!resetn) begin
            lsb               <= 4'd0;
            {wrap, last_cell} <= 5'd0;
            range_first       <= 2'd0;
            range_now         <= 2'd0;
        end else begin
            lsb               <= d[3:0];
            {wrap, last_cell} <= 5'(cal_cell_next) + 5'(d[7:4]);
            range_first       <= range_sel;
            range_now         <= range_first;
        end
    end

endmodule
