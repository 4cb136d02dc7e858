`timescale 1ns / 1ps

// transport delay, so a pulse shorter than the delay still reaches the output
module gate_delay #(
    parameter real DELAY = 0.1
) (
    input  wire  a,
    output logic y
);

    always @(a) y <= #DELAY a;

endmodule
