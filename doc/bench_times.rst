Bench times
===========

Wall and CPU minutes of each bench in the whole sign-off run of commit
5da261a (.ci/run on a clean clone with an empty HOME, 2026-12-21, on an
eight-core machine that ran nothing else). The run took 29.1 minutes of wall
and .ci/run printed 209.8 CPU minutes for everything it ran, against the
60 minutes and 180 CPU minutes that the run must stay under. The wall time is
met; the CPU time is not, and stands in the pending list as cpu_budget.

signoff starts every bench and corner at once (make signoff passes -j 24), and
each bench runs its independent decks in worker processes, a third of the
cores each, rounded up. The wall time of a bench is the span of its run
folder's command log. Its CPU time is the bench's own count of the decks it
ran (the "CPU of the decks" line at the end of its log), which leaves out the
benches' Python; the power and logic benches print no such count and run one
process at a time. The budget is the architecture's CPU target a corner, and
the last two columns are the same bench in the whole run of 7cfb7ee.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - wall
     - CPU
     - budget
     - 7cfb7ee wall
     - 7cfb7ee CPU
   * - vco
     - tt
     - 24.3
     - 34.1
     - 13
     - 39.0
     - 57.0
   * - vco
     - slow
     - 24.7
     - 35.6
     - 13
     - 40.3
     - 59.9
   * - vco
     - fast
     - 26.4
     - 40.1
     - 13
     - 41.5
     - 61.8
   * - loop
     - tt
     - 24.9
     - 16.8
     - 16
     - 39.2
     - 25.5
   * - loop
     - slow
     - 24.1
     - 15.7
     - 16
     - 38.0
     - 24.7
   * - loop
     - fast
     - 24.9
     - 16.3
     - 16
     - 38.1
     - 25.4
   * - model
     - tt
     - 19.6
     - 13.2
     - 6
     - 30.0
     - 19.8
   * - model
     - slow
     - 21.7
     - 14.6
     - 6
     - 33.0
     - 24.1
   * - model
     - fast
     - 17.5
     - 11.9
     - 6
     - 25.4
     - 17.6
   * - power
     - tt
     - 6.4
     - not counted
     - 6
     - 9.3
     - not counted
   * - logic
     - once
     - 0.4
     - not counted
     - 8 with the flow
     - 0.5
     - not counted
   * - planted faults
     - tt
     - 2.5
     - about 2.5
     - 10
     - 4.2
     - about 12

The rows took 26.4 minutes and the faults 2.5 more. The pump fault runs the
model bench's dynamics alone, 1.3 minutes on the clean copy and 1.2 on the
patched one; the logic fault reruns the logic bench. The rest of .ci/run
(packages and the unit tests) took under a minute.

Most of the drop from 7cfb7ee is the machine, not the decks. The same band
deck (band 16 at tt) of both commits took 41.4 and 42.0 CPU seconds when run
alone afterwards, and both ended after about 5990 time points in their whole runs, but
under the full load of the whole run the band decks averaged 48 CPU seconds
in 5da261a against 81 to 90 in 7cfb7ee. A run on a busier or slower host will
land nearer the earlier figures.

Where the time goes
-------------------

The vco bench spends 25.6 to 31.6 CPU minutes a corner on its 32 band decks
(1535 to 1894 CPU seconds), 6.7 to 7.2 on the two settling runs of the band
presets and 1.3 to 1.5 on the 24 gain decks. A band deck holds the
oscillator, its amplitude loop and bias, div2q, div16, the counter's first six
stages and the dummy loads, about 350 devices, for about 13.4 ns: the
dividers start about 3.5 ns after the kick, and each vctrl end must hold a
whole feedback period and a count window. The time step stays near 2.2 ps,
held there by the truncation error of the tank and the dividers' edges, so a
larger step limit saves nothing, and looser tolerances save 10 to 15 % but
move the frequency by about 2 MHz (design notes, "Coarser time step in the
band decks"). The plan's 13 CPU minutes a corner is out of reach with the
divider check in every band deck.

The loop bench spends 5.8 to 6.4 CPU minutes a corner finding the lock state
(amplitude settling, the band search and the whole-PLL frequency and gain
runs), 6.8 to 7.4 on the short run to the first feedback edge and the ten
transistor cycles, 2.1 to 2.3 on the 400 ns settling run and 0.8 to 0.9 on
the zero-charge decks. The whole PLL on transistors (about 700 PSP devices)
takes most of the bench, and a whole-transistor settling run of 600 ns would
take over an hour a corner, which is why the loop bench uses the two runs
described in the README.

The model bench spends 6.3 to 8.7 CPU minutes a corner on the cold start,
which must run past the opening of the tail-gate switch (321 to 516 ns after
enable), 2.1 on the standby entry and restart, 1.5 to 1.6 on the pulsed pump
and 1.7 to 2.0 on the tuning of the bands used. Its plan of 6 CPU minutes a
corner was set before the tail-gate amplitude loop lengthened the cold start.

Figures before and after
------------------------

Every row's figure in the whole run of 5da261a against the whole run of
7cfb7ee. Between them the pump's cascode gates were made to follow vctrl
near its ends, the varactor gates are held near 0.62 vdd in standby, and the
amplitude loop's rectifier filter gained a zero (design notes, "Pump,
varactor bias and amplitude loop at the corners"). All figures are from the
schematic, the model rows from the model on schematic parameters.

.. list-table::
   :header-rows: 1

   * - row
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - range_low (GHz)
     - 7.3632
     - 7.3629
     - 7.162
     - 7.161
     - 7.5603
     - 7.5609
   * - range_high (GHz)
     - 8.5927
     - 8.5917
     - 8.4183
     - 8.4179
     - 8.7329
     - 8.7334
   * - band_overlap (%)
     - 107.07
     - 107.21
     - 74.76
     - 74.61
     - 133.43
     - 133.52
   * - divide_all_bands
     - 3
     - 3
     - 31
     - 32
     - 0
     - 0
   * - cold_start (us)
     - 3.012
     - 3.004
     - 3.2336
     - 3.209
     - 2.9395
     - 2.9395
   * - relock (us)
     - 0.4964
     - 0.4964
     - 0.5161
     - 0.502
     - 0.5292
     - 0.5087
   * - bandwidth_low (MHz)
     - 4.1235
     - 3.9693
     - 4.1902
     - 4.0185
     - 3.7091
     - 3.6279
   * - bandwidth_high (MHz)
     - 5.4101
     - 5.183
     - 5.2046
     - 4.8488
     - 5.4957
     - 5.4328
   * - peaking (dB)
     - 0.9597
     - 0.9832
     - 0.8379
     - 0.859
     - 1.1855
     - 1.2033
   * - lock (ps)
     - 6.987
     - 5.265
     - 9.485
     - 8.768
     - 9.012
     - 8.459
   * - model_agreement (%)
     - 11.15
     - 12.31
     - 10.25
     - 10.4
     - 12.55
     - 15.4
   * - power_analog (mW)
     - 13.803
     - 13.837
     -
     -
     -
     -

logic_bench and logic_reset stay at 0, and both planted faults are caught.
The vco rows moved by under 1 MHz and 0.15 % of overlap, from presets
settled through the new rectifier filter, and one more first window at slow
reads low. The bandwidth falls by 1 to 7 %, because the pulsed pump gain no
longer rises at the top of vctrl (0.211 against 0.230 fC/ps at tt and
0.9 V). The lock figures fell by 0.5 to 1.7 ps with the flatter zero-charge
phase. The power rose by 0.034 mW, the pump's two followers.
