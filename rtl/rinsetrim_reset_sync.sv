`timescale 1ns / 1ps

module rinsetrim_reset_sync (
    input  logic clk,
    input  logic resetn,
    output logic run
);

    logic first;

    // asserted at once, released through two stages
    always_ff @(posedge clk or negedge resetn) begin
        if (!resetn) begin
            first <= 1'b0;
            run   <= 1'b0;
        end else begin
            first <= 1'b1;
            run   <= first;
        end
    end

endmodule
