`timescale 1ns / 1ps

module rinsetrim_input_reg (
    input  logic       clk,
    input  logic       resetn,
    input  logic [7:0] d,
    input  logic [1:0] range_sel,
    output logic [7:0] code,
    output logic [1:0] range_now
);

    logic [1:0] range_first;

    always_ff @(posedge clk or negedge resetn) begin
        if (!resetn) begin
            code        <= 8'd0;
            range_first <= 2'd3;
            range_now   <= 2'd3;
        end else begin
            code        <= d;
            range_first <= range_sel;
            range_now   <= range_first;
        end
    end

endmodule
