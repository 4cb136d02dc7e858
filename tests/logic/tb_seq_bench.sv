`timescale 1ns / 1ps

module tb_seq_bench;

    localparam real PERIOD = 10.0;
    localparam int  SYNC_LENGTH = 3;

    // slot lengths are the package's own, and the model keeps its own count of them
    localparam int  BIAS_LENGTH = rinsetrim_pkg::BIAS_CLOCKS;
    localparam int  RUN_LENGTH = rinsetrim_pkg::RUN_CLOCKS;
    localparam int  RUN_SAMPLE_LAST = rinsetrim_pkg::RUN_SAMPLE_LAST;

    typedef enum int {OFF, BIAS, WAKE, RUN} phase_t;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        resetn = 1'b0;
    logic [1:0]  range_sel = 2'd3;
    logic [7:0]  d = 8'd0;
    logic [15:0] dat, cal, smp;
    logic [3:0]  lsb;
    logic        pre, ready, boost;
    logic [1:0]  rsel;

    int clocks = 0;
    int checks = 0;
    int failures = 0;
    int seed = 20261221;

    rinsetrim_logic dut (
        .clk       (clk),
        .resetn    (resetn),
        .range_sel (range_sel),
        .d         (d),
        .dat       (dat),
        .cal       (cal),
        .smp       (smp),
        .lsb       (lsb),
        .pre       (pre),
        .ready     (ready),
        .boost     (boost),
        .rsel      (rsel)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // reference model
    phase_t     phase = OFF;
    int         edges_since_en = 0;
    int         slot_clock = 0;
    int         active_cell = 0;
    logic [7:0] code = 8'd0;
    logic [1:0] range_in = 2'd0;
    logic [1:0] range_seen = 2'd0;
    logic [1:0] range_applied = 2'd0;

    function automatic int wake_length(input logic [1:0] range);
        return int'(rinsetrim_pkg::wake_clocks(range));
    endfunction

    function automatic int ready_clocks(input logic [1:0] range);
        return SYNC_LENGTH + BIAS_LENGTH + 16 * wake_length(range);
    endfunction

    function automatic int slot_length();
        if (phase == WAKE) return wake_length(range_applied);
        return RUN_LENGTH;
    endfunction

    task automatic model_reset();
        phase          = OFF;
        edges_since_en = 0;
        slot_clock     = 0;
        active_cell    = 0;
        code           = 8'd0;
        range_in       = 2'd0;
        range_seen     = 2'd0;
        range_applied  = 2'd0;
    endtask

    task automatic model_clock(input logic [7:0] code_in, input logic [1:0] range_pin);
        // EN reaches the sequencer two edges after its release
        logic running = (edges_since_en >= 2);

        if (running && range_seen != range_applied) begin
            phase       = BIAS;
            slot_clock  = 0;
            active_cell = 0;
        end else begin
            case (phase)
                OFF: if (running) begin
                    phase      = BIAS;
                    slot_clock = 0;
                end
                BIAS: begin
                    slot_clock++;
                    if (slot_clock == BIAS_LENGTH) begin
                        phase       = WAKE;
                        slot_clock  = 0;
                        active_cell = 0;
                    end
                end
                default: begin
                    slot_clock++;
                    if (slot_clock == slot_length()) begin
                        slot_clock = 0;
                        if (phase == WAKE && active_cell == 15) phase = RUN;
                        active_cell = (active_cell + 1) % 16;
                    end
                end
            endcase
        end

        // RANGE passes two registers before it is compared with the range in use
        range_applied = range_seen;
        range_seen    = range_in;
        range_in      = range_pin;
        code          = code_in;
        if (edges_since_en < 2) edges_since_en++;
    endtask

    function automatic logic [15:0] expected_dat();
        logic [15:0] lines;
        for (int j = 0; j < 16; j++) begin
            int line = ((j - active_cell - 1 + 32) % 16) + 1;
            lines[j] = (line <= code[7:4]);
        end
        return lines;
    endfunction

    function automatic logic [15:0] expected_cal();
        if (phase == WAKE || phase == RUN) return 16'd1 << active_cell;
        return 16'd0;
    endfunction

    function automatic logic [15:0] expected_smp();
        int last = (phase == WAKE) ? wake_length(range_applied) - 2 : RUN_SAMPLE_LAST;
        if ((phase == WAKE || phase == RUN) && slot_clock >= 1 && slot_clock <= last) return 16'd1 << active_cell;
        return 16'd0;
    endfunction

    function automatic logic expected_pre();
        return phase == OFF || phase == BIAS || (phase == WAKE && active_cell == 0 && slot_clock == 0);
    endfunction

    function automatic logic expected_boost();
        return phase == OFF || phase == BIAS;
    endfunction

    function automatic string phase_name(input phase_t value);
        case (value)
            OFF:     return "OFF";
            BIAS:    return "BIAS";
            WAKE:    return "WAKE";
            default: return "RUN";
        endcase
    endfunction

    task automatic compare(input string where);
        logic [56:0] want, seen;
        want = {expected_dat(), expected_cal(), expected_smp(), code[3:0], expected_pre(), logic'(phase == RUN),
                expected_boost(), range_applied};
        seen = {dat, cal, smp, lsb, pre, ready, boost, rsel};
        checks++;
        if (seen !== want) begin
            failures++;
            if (failures <= 20)
                $display({"FAIL %0t %s: %s clock %0d of cell %0d, DAT %h/%h CAL %h/%h SMP %h/%h LSB %h/%h PRE %b/%b ",
                          "READY %b/%b BOOST %b/%b RSEL %0d/%0d"},
                         $time, where, phase_name(phase), slot_clock, active_cell, dat, want[56:41], cal, want[40:25], smp,
                         want[24:9], lsb, want[8:5], pre, want[4], ready, want[3], boost, want[2], rsel, want[1:0]);
        end
    endtask

    // the model steps on the edge with the inputs held since the falling edge
    always @(posedge clk) begin
        if (resetn === 1'b1) begin
            model_clock(d, range_sel);
            clocks++;
        end
    end

    always @(negedge resetn) begin
        model_reset();
        #0.5 compare("reset");
    end

    always @(negedge clk) compare("clock");

    // stimulus
    task automatic new_code();
        d = $urandom;
    endtask

    task automatic run_clocks(input int count);
        repeat (count) begin
            @(negedge clk);
            #0.1 new_code();
        end
    endtask

    // clocks until READY rises again, against the count given for the datasheet
    task automatic wait_ready(input string what, input int expected);
        int waited = 0;
        logic was_low = (ready !== 1'b1);
        while (!(was_low && ready === 1'b1) && waited < 400) begin
            @(negedge clk);
            #0.1 new_code();
            waited++;
            if (ready !== 1'b1) was_low = 1'b1;
        end
        $display("%s: READY after %0d clocks", what, waited);
        if (expected > 0 && waited != expected) begin
            failures++;
            $display("FAIL %s: expected READY after %0d clocks", what, expected);
        end
    endtask

    task automatic set_range(input logic [1:0] range);
        @(negedge clk);
        #0.1 range_sel = range;
        new_code();
    endtask

    task automatic en_release();
        @(negedge clk);
        #0.1 resetn = 1'b1;
    endtask

    task automatic en_pulse_low(input real width);
        @(posedge clk);
        #2 resetn = 1'b0;
        #(width) resetn = 1'b1;
    endtask

    initial begin
        void'($urandom(seed));
        model_reset();

        // power-up at RANGE 3
        #23;
        en_release();
        wait_ready("wake-up at RANGE 3", ready_clocks(2'd3));
        run_clocks(16 * RUN_LENGTH + 7);

        // corner codes
        for (int k = 0; k < 40; k++) begin
            @(negedge clk);
            #0.1 d = (k % 4 == 0) ? 8'h00 : (k % 4 == 1) ? 8'hff : (k % 4 == 2) ? 8'hf0 : 8'h0f;
        end

        // each range from RUN, with a full rotation
        for (int range = 2; range >= 0; range--) begin
            set_range(2'(range));
            wait_ready($sformatf("wake-up after a change to RANGE %0d", range), ready_clocks(2'(range)));
            run_clocks(16 * RUN_LENGTH + 3);
        end

        // range changes in BIAS, in WAKE and for a single clock
        set_range(2'd3);
        run_clocks(BIAS_LENGTH / 2);
        set_range(2'd1);
        run_clocks(BIAS_LENGTH + 40);
        set_range(2'd2);
        run_clocks(5);
        set_range(2'd3);
        set_range(2'd2);
        wait_ready("wake-up after changes in WAKE and BIAS", ready_clocks(2'd2));
        run_clocks(50);

        // EN glitches in RUN, in WAKE, in the synchroniser and on a falling edge
        en_pulse_low(3.0);
        run_clocks(BIAS_LENGTH + 70);
        en_pulse_low(0.5);
        run_clocks(1);
        en_pulse_low(4.0);
        run_clocks(2);
        @(negedge clk);
        resetn = 1'b0;
        #1 resetn = 1'b1;
        wait_ready("wake-up after EN glitches", ready_clocks(2'd2));
        run_clocks(40);

        // EN low with CLK stopped, released at another range than the reset value
        @(negedge clk);
        clock_on = 1'b0;
        #50 resetn = 1'b0;
        #50 range_sel = 2'd0;
        #20 compare("EN low, CLK stopped");
        #30 resetn = 1'b1;
        #20 compare("EN high, CLK stopped");
        #30 clock_on = 1'b1;
        wait_ready("wake-up after EN low with CLK stopped", ready_clocks(2'd0));
        run_clocks(16 * RUN_LENGTH);

        // long reset with the clock running
        @(negedge clk);
        resetn = 1'b0;
        run_clocks(20);
        set_range(2'd3);
        en_release();
        wait_ready("wake-up from a long reset", ready_clocks(2'd3));
        run_clocks(16 * RUN_LENGTH + 11);

        $display("clocks = %0d", clocks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
