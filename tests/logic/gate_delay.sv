`timescale 1ns / 1ps

// transport delay, so a pulse shorter than the delay still reaches the output
module gate_delay #(
    parameter real DELAY = 0.1
) (
    input  wire  a,
    output logic y
);

    always @(a) y <= #DELAY a;

    // A cell output that settles at time 0 and never changes gives no event, and the output
    // would stay unknown. It is copied once after the delay.
    initial #(DELAY) if (y !== a) y = a;

endmodule
