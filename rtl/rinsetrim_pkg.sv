`timescale 1ns / 1ps

package rinsetrim_pkg;

    // OFF is the reset synchroniser holding the sequencer. Bit 0 is set while calibrating and bit 1
    // only in RUN, so READY is a flip-flop output and cannot pulse on a change of state.
    typedef enum logic [1:0] {
        BIAS = 2'b00,
        WAKE = 2'b01,
        RUN  = 2'b11
    } state_t;

    localparam int BIAS_CLOCKS = 47;
    localparam int RUN_CLOCKS  = 25;
    localparam int RUN_SAMPLE_LAST = 22;

    // WAKE slot length by RANGE 0..3. The loop's time constant hardly changes with RANGE, but the
    // preset error counts for more of a smaller LSB, so the lower ranges get one or two clocks more.
    function automatic logic [5:0] wake_clocks(input logic [1:0] range_sel);
        case (range_sel)
            2'd0:    return 6'd10;
            2'd1:    return 6'd9;
            2'd2:    return 6'd9;
            default: return 6'd8;
        endcase
    endfunction

endpackage
