Sequencer output timing
=======================

The sequencer steps through BIAS, WAKE and RUN once the reset synchroniser releases it, and OFF is the time
in which the synchroniser holds it. Bit 0 of the state register is set in WAKE and RUN and bit 1 only in RUN,
so READY is a flip-flop output. The cell count waits at all ones until the release and wraps to 0 on the step
out of OFF, which kept READY at 255 clocks after EN at RANGE 3 and 287 at RANGE 0 with the lengths of the time. PRE has a flip-flop of its
own, which EN sets at once. With these two changes the logic synthesised to 30 flip-flops and 235 cells, and
with the decode that followed (design note on the sequencer decode timing) to 31 and 212.

Release of the CAL bus dump
---------------------------

PRE used to fall on the rising edge of CLK that enters WAKE. The unit drivers retime CAL on the falling edge,
so GC of cell 0 rose about 5 ns after the dump had been released. In that time the cal_ref mirror charged the
open CAL bus to about 1.4 V at tt, and when SMP closed, the hold node of cell 0 was pulled from VPRE to about
1 V before the loop brought it back.

PRE now falls one clock after the state enters WAKE, on the edge where SMP of cell 0 rises. Cell 0 has then
been on the bus for half a clock when the dump lets go, and the bus stays near the hold-node level. PRE rises
again on the edge that leaves WAKE or RUN, so the bus is never left open. The table gives the highest level of
the hold node of cell 0 in the first clock of its sample window, from the cal testbench with the extracted
msb_array (samples 1 and 2).

============  ====================  ====================
Corner        PRE falls into WAKE   PRE falls with SMP
============  ====================  ====================
tt_27C_1v80   1.012 and 1.020 V     0.496 and 0.507 V
ss_n40C_1v62  0.862 and 0.872 V     0.575 and 0.587 V
============  ====================  ====================

The loop settles within the window in both cases, so cal_error did not change (0.050 and 0.060 LSB at tt,
0.042 and 0.045 LSB at ss). In the dac testbench at tt without mismatch, READY rises 2.548 us after EN and
msb_inl_lsb is 0.138 LSB with either PRE, while wakeup_us moves from 0.652 to 0.682 us.

Gate netlist with delays
------------------------

The logic testbench also runs on the synthesised netlist, with the kit's cell models and a transport delay
drawn for every cell output (0.15 to 0.45 ns for flip-flops, 0.02 to 0.15 ns for gates). A READY decoded from
two state bits pulsed for 0.04 and 0.15 ns on the change from BIAS to WAKE with two of the eight draws.

The same runs show SMP pulses of 0.02 to 0.07 ns when EN falls or RANGE changes during a sample window, and the
netlist with the decoded READY showed them too (up to 0.2 ns). The sample flip-flop and the cell count are
cleared on one edge, and the count can pass through another cell while the window is still open. The pulses
are accepted because PRE rises on that edge and presets every hold node, and the whole array is calibrated
again. Removing them would need a register on each SMP line. The testbench fails an SMP pulse shorter than a
clock unless PRE is high 3 ns after it.
