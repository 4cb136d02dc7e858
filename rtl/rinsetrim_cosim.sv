`timescale 1ns / 1ps

// Wrapper for ngspice d_cosim. The outputs are split in two vectors because the
// Icarus and Verilator shims both mishandle a vector wider than 32 bits.
// In the deck both vectors are listed most significant bit first.
module rinsetrim_cosim (
    input  logic [11:0] pins,
    output logic [28:0] drive_a,
    output logic [27:0] drive_b
);

    logic [15:0] dat, cal, smp;
    logic [3:0]  lsb;
    logic        pre, ready, boost;
    logic [1:0]  rsel;

    rinsetrim_logic logic_core (
        .clk       (pins[0]),
        .resetn    (pins[1]),
        .range_sel (pins[3:2]),
        .d         (pins[11:4]),
        .dat       (dat),
        .cal       (cal),
        .smp       (smp),
        .lsb       (lsb),
        .pre       (pre),
        .ready     (ready),
        .boost     (boost),
        .rsel      (rsel)
    );

    assign drive_a = {ready, pre, boost, rsel, lsb, smp, cal[15:12]};
    assign drive_b = {cal[11:0], dat};

endmodule
