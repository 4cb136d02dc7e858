`timescale 1ns / 1ps

module rinsetrim_sequencer
    import rinsetrim_pkg::*;
(
    input  logic       clk,
    input  logic       resetn,
    input  logic       run,
    input  logic [1:0] range_now,
    output logic [3:0] cal_cell,
    output logic [3:0] cal_cell_next,
    output logic       calibrating,
    output logic       sample,
    output logic       pre,
    output logic       ready,
    output logic       boost,
    output logic [1:0] range_used
);

    state_t     state, state_next;
    logic [5:0] count;
    logic [5:0] wake_last;
    logic       slot_end;
    logic       sample_end;
    logic       restart;

    assign wake_last = wake_clocks(range_used) - 6'd1;

    always_comb begin
        case (state)
            BIAS:    slot_end = (count == 6'(BIAS_CLOCKS - 1));
            WAKE:    slot_end = (count == wake_last);
            default: slot_end = (count == 6'(RUN_CLOCKS - 1));
        endcase
    end

    // last clock of the sample window
    assign sample_end = (state == WAKE) ? (count == wake_last - 6'd1) : (count == 6'(RUN_SAMPLE_LAST));

    // a range change reruns the wake-up from BIAS
    assign restart = run && (range_now != range_used);

    always_comb begin
        state_next = state;
        if (restart) state_next = BIAS;
        else if (state == BIAS && slot_end) state_next = WAKE;
        else if (state == WAKE && slot_end && cal_cell == 4'd15) state_next = RUN;
    end

    always_comb begin
        cal_cell_next = cal_cell;
        if (restart) cal_cell_next = 4'd0;
        else if (slot_end && state != BIAS) cal_cell_next = cal_cell + 4'd1;
    end

    assign calibrating = state[0];
    assign ready       = state[1];

    always_ff @(posedge clk or negedge resetn) begin
        if (!resetn) begin
            state      <= BIAS;
            count      <= '1;
            cal_cell   <= 4'd0;
            // The lowest full scale until the pins are sampled, so bias_gen starts below the level
            // of any RANGE. From RANGE 3 the output rose to 1.5 to 1.7 times full scale at RANGE 0.
            range_used <= 2'd0;
            sample     <= 1'b0;
            pre        <= 1'b1;
            boost      <= 1'b1;
        end else begin
            state      <= state_next;
            range_used <= range_now;

            // all ones until the synchroniser releases, so the wrap to 0 is the step out of OFF
            if (restart || slot_end) count <= 6'd0;
            else if (run) count <= count + 6'd1;

            cal_cell <= cal_cell_next;

            // the window opens one clock after a cell change, so SMP never moves with CAL
            if (restart || slot_end || sample_end) sample <= 1'b0;
            else if (count == 6'd0 && calibrating) sample <= 1'b1;

            // the dump stays on through the first WAKE clock, until the drivers have connected cell 0
            pre <= !(calibrating && state_next != BIAS);

            // bias_gen's start-up boost, on through BIAS and again on a restart
            boost <= (state_next == BIAS);
        end
    end

endmodule
