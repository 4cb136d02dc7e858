Calibration in RUN
==================

After READY the logic keeps refreshing the MSB cells against the CAL reference, one cell in each slot of
25 clocks, while the other 15 carry the code. The cal testbench judges only the WAKE calibration, which runs
with DAT low and the clock stopped between slots. A calibration in RUN takes place while the other cells switch
at 100 MS/s, and every cell whose RUN calibration stores a different current from its WAKE calibration moves
the full scale after READY. The cal_run testbench measures that change for each of the 16 cells.

The testbench now takes its sequence from the logic's constants, but the runs below were made with the
60-clock BIAS and 12-clock WAKE slots and have not been repeated with the 47-clock BIAS and 8-clock slots.

Testbench
---------

cal_run holds the same blocks as the cal testbench (power_ctl, bias_gen, cal_ref, msb_array and its 16
unit_drivers, lsb_segment) and adds the four lsb_drivers. The DAT, CAL, SMP, LSB and PRE lines come from
rinsetrim_logic itself, simulated in Icarus at RANGE 3 with a clock edge every 10 ns, so the thermometer code,
the rotation map, the slot lengths and the sample windows are those of the RTL. Each logic output is a source
that changes with a 100 ps edge at the rising clock edge, behind 1 kOhm, as in the cal testbench. From the first
clock of READY the logic receives 400 codes drawn uniformly from 0 to 255 (NumPy default_rng, seed 23), one
per clock. Both outputs are held at 1.3 V.

.. list-table::
   :header-rows: 1

   * - Phase
     - Start
     - Length
     - CLK
     - DAT
   * - BIAS
     - 5 ns (EN rises)
     - 60 clocks
     - four single cycles
     - low
   * - WAKE
     - 0.63 us
     - 16 slots of 12 clocks
     - one cycle at each slot start
     - low
   * - first reading
     - 2.55 us
     - 17 steps of 20 ns
     - one cycle in each step
     - all cells on OUTN, then each cell alone on OUTP
   * - last WAKE slot again
     - 2.89 us
     - 12 clocks
     - one cycle
     - low
   * - RUN rotation
     - 3.01 us
     - 16 slots of 25 clocks
     - 100 MHz
     - pseudo-random codes
   * - second reading
     - 7.01 us
     - 17 steps of 20 ns
     - one cycle in each step
     - as the first reading

The first reading leaves the CAL bus without a cell for 340 ns, which never happens in the converter. Cell 15's
WAKE slot is therefore played again before RUN, so that cell 0 starts its RUN calibration from the bus that
cell 15 leaves, as it does after the last WAKE slot in the converter. Cell 15 has already been read at that
point, and its RUN slot comes last.

The current of a cell alone is the OUTP current averaged over the last clock of its step, less 15/16 of the
OUTP current with all cells on OUTN, as in the cal testbench. The reference is the CAL bus current averaged over
the last clock of each sample window. The LSB is the reference read in the last WAKE slot divided by 16.

The simulation uses the Gear method. With the trapezoidal rule the OUTP current rang by about 4 uA from one
time step to the next after every clock edge, and a 10 ns average of a cell alone moved by up to 0.2 LSB with
the placing of the time steps. The deck of this testbench at tt_27C_1v80 without mismatch, stopped after the
first reading and run by hand, read the WAKE cells at +0.024 to +0.256 LSB from the reference with the
trapezoidal rule, and at -0.10 to +0.14 LSB with the lsb_drivers replaced by the fixed gates of the cal
testbench. With Gear the same two decks read +0.036 to +0.050 and +0.035 to +0.050 LSB. The cal testbench,
which uses the trapezoidal rule, read +0.040 to +0.055 LSB at that corner
(``signoff sim signoff/rinsetrim.toml cal --corner tt_27C_1v80 --samples 0``), so its windows happen to fall
where the ringing averages out. A first version of this testbench with the on-chip load on the outputs and the
trapezoidal rule read a change of about -0.05 LSB on every cell at tt without mismatch (change_sum_lsb
0.76 LSB, ``signoff sim flow/review.toml cal_run --corner tt_27C_1v80 --samples 0``) while its ammeter
current rang by 2 to 4 uA, and its figures were discarded.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - change_max_lsb
     - largest magnitude of one cell's RUN reading less its WAKE reading
     - at most 0.25 LSB (row run_cal_change, the cal_error limit)
   * - change_sum_lsb
     - largest magnitude of the summed changes of the 15 cells in use, over the 16 choices of the cell left out
     - at most 1 LSB (row run_cal_full_scale)
   * - change_abs_sum_lsb
     - as change_sum_lsb with the magnitudes of the changes
     -
   * - wake_error_lsb
     - largest magnitude of a WAKE reading less the reference of the last WAKE slot, as cal.error_lsb
     - the testbench fails above 1 LSB
   * - run_error_lsb
     - largest magnitude of a RUN reading less the reference of the last RUN slot
     - the testbench fails above 1 LSB
   * - ref_drift_lsb
     - largest departure of the reference in a RUN slot from its reading in the last WAKE slot
     -
   * - wake_ref_drift_lsb
     - largest departure of the reference in a WAKE slot from its reading in the last WAKE slot, as
       cal.ref_drift_lsb
     -

The testbench exits with an error if ngspice fails, if the logic trace lacks a sample window for any cell in
WAKE or in the rotation, if a reading window lies outside the record, or if a figure is not finite. The limit
of 1 LSB on the calibration errors catches cells that never calibrated, which would keep their preset currents
in both readings and show no change.

Runs
----

The figures below come from one run of this command at each corner, which ``make review-c3c4`` repeats with
its output in build/review/c3c4-CORNER::

    signoff sim flow/review.toml cal_run --corner CORNER --samples 2 -j 2 --out DIR

Each run holds two mismatch samples with signoff's fixed seeds. All blocks are simulated from their schematics
except msb_array, which is its merged extraction (Magic's capacitance-only extraction with the parallel fingers
merged and the dummies left out).

Results
-------

Both rows are met at every corner. The table gives the two samples of each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_85C_1v98
   * - change_max_lsb
     - at most 0.25 LSB
     - 0.0082, 0.0087 met
     - 0.0093, 0.0104 met
     - 0.0085, 0.0105 met
   * - change_sum_lsb
     - at most 1 LSB
     - 0.046, 0.034 met
     - 0.040, 0.027 met
     - 0.025, 0.026 met
   * - change_abs_sum_lsb
     -
     - 0.063, 0.067
     - 0.059, 0.062
     - 0.067, 0.072
   * - wake_error_lsb
     -
     - 0.055, 0.056
     - 0.027, 0.027
     - 0.125, 0.135
   * - run_error_lsb
     -
     - 0.051, 0.056
     - 0.027, 0.030
     - 0.122, 0.134
   * - ref_drift_lsb
     -
     - -0.0066, -0.0053
     - -0.0052, -0.0030
     - 0.0115, -0.0080
   * - wake_ref_drift_lsb
     -
     - 0.0018, 0.0016
     - 0.0006, 0.0005
     - 0.0052, 0.0047
   * - ngspice_cpu_min
     -
     - 25.1, 24.6
     - 25.4, 25.8
     - 21.1, 21.1

The changes of the single cells lie between -0.010 and +0.011 LSB. Their sum over the 15 cells in use is
negative at tt and ss (-0.027 to -0.046 LSB) and -0.025 and +0.026 LSB in the two samples at ff. At tt and ss
the pattern over the cells is nearly the same in both samples (cell 9 has the largest change each time), so
there it probably follows the codes that switch around each cell's sample window more than the mismatch. The
reference read in the RUN slots stays within 0.012 LSB of its reading in the last WAKE slot. wake_error_lsb is
of the same size as cal.error_lsb in the sign-off results of the README (0.062 LSB at tt, 0.150 LSB at worst,
at ff, over 8 samples), and run_error_lsb stays within 0.004 LSB of wake_error_lsb in every sample.

Each sample takes 21 to 26 CPU-minutes of ngspice on a machine of 8 cores shared with other runs, so
``make review-c3c4`` takes about 145 CPU-minutes, or 90 minutes with two samples at a time. The 400 clocks of
the rotation take most of it. In the hand runs of the WAKE part, Gear took about a quarter longer than the
trapezoidal rule.

Limits of the testbench
-----------------------

The outputs are held at 1.3 V, so the output swing of the codes (up to 0.5 V on the 1 kOhm loads) does not
reach node X of the cells in use. The logic is ideal sources behind 1 kOhm rather than the synthesised cells on
their switched rail. CLK stops between the WAKE slots, as in the cal testbench, while in the converter it runs
throughout. Each cell is read up to 1.9 us after its WAKE calibration and up to 3.8 us after its RUN
calibration, so the change includes up to 2 us more hold droop, which the droop row bounds at 0.1 LSB over
4 us. Only RANGE 3 and one code sequence were run.
