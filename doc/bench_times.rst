Bench times
===========

Wall and CPU minutes of each bench in the whole sign-off run of commit 5586bf4
(.ci/run on a clean clone with an empty HOME, 2026-12-22, on an eight-core
machine that ran nothing else). The run took 34.9 minutes of wall and .ci/run
printed 258.8 CPU minutes for everything it ran, against the 60 minutes and
180 CPU minutes that the run must stay under. The wall time is met; the CPU
time is not, and stands in the pending list as cpu_budget.

signoff starts every bench and corner at once (make signoff passes -j 24), and
each bench runs its independent decks in worker processes, a third of the
cores each, rounded up. The wall time of a bench is the span of its run
folder's command log. Its CPU time is the bench's own count of the decks it
ran (the "CPU of the decks" line at the end of its log), which leaves out the
benches' Python; the power and logic benches print no such count. The budget
is the architecture's CPU target a corner, and the last two columns are the
same bench in the whole run of 5da261a. The pump and window comparator benches
have no row, so the whole run does not run them (make pump-check, make
vwin-check).

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - wall
     - CPU
     - budget
     - 5da261a wall
     - 5da261a CPU
   * - vco
     - tt
     - 30.8
     - 43.3
     - 13
     - 24.3
     - 34.1
   * - vco
     - slow
     - 31.7
     - 45.0
     - 13
     - 24.7
     - 35.6
   * - vco
     - fast
     - 31.1
     - 43.5
     - 13
     - 26.4
     - 40.1
   * - loop
     - tt
     - 31.7
     - 20.3
     - 16
     - 24.9
     - 16.8
   * - loop
     - slow
     - 30.1
     - 18.9
     - 16
     - 24.1
     - 15.7
   * - loop
     - fast
     - 30.9
     - 19.3
     - 16
     - 24.9
     - 16.3
   * - model
     - tt
     - 23.9
     - 18.4
     - 6
     - 19.6
     - 13.2
   * - model
     - slow
     - 25.3
     - 18.9
     - 6
     - 21.7
     - 14.6
   * - model
     - fast
     - 22.7
     - 17.6
     - 6
     - 17.5
     - 11.9
   * - power
     - tt
     - 7.2
     - not counted
     - 6
     - 6.4
     - not counted
   * - logic
     - once
     - 0.9
     - not counted
     - 8 with the flow
     - 0.4
     - not counted

The rows took 31.7 minutes, and the planted faults and the rest of .ci/run
(packages and the unit tests) 3.1 more.

Where the time goes
-------------------

The vco bench's own counts, in CPU seconds, are tt: settling runs and presets
470 s, band decks 2038 s, gain decks 93 s; slow: settling runs and presets 431
s, band decks 2189 s, gain decks 81 s; fast: settling runs and presets 461 s,
band decks 2027 s, gain decks 121 s. A band deck holds the oscillator, its
amplitude loop and bias, div2q, div16, the counter and the dummy loads for
about 13.4 ns, and its time step stays near 2.2 ps (design notes, "Coarser
time step in the band decks"), so the plan's 13 CPU minutes a corner is out of
reach with the divider check in every band deck.

The model bench's counts, in CPU seconds, are tt: bias 5 s, cold start 228 s,
tuning 123 s, standby and restart 185 s, pump 77 s, bypass opening 476 s, RTL
with the model 12 s; slow: bias 5 s, cold start 248 s, tuning 143 s, standby
and restart 173 s, pump 80 s, bypass opening 470 s, RTL with the model 13 s;
fast: bias 5 s, cold start 180 s, tuning 151 s, standby and restart 175 s,
pump 78 s, bypass opening 455 s, RTL with the model 12 s. The cold start now
ends once the amplitude has settled with the bypass closed, which cut it from
421 to 567 CPU seconds a corner, but the two bypass-opening decks from the
search's last band switch through the sixth window cost more than that saved.

The loop bench spends most of its time on the whole PLL on transistors (about
700 PSP devices): finding the lock state, the short run to the first feedback
edge and the ten transistor cycles.

Figures before and after
------------------------

Every row's figure in the whole run of 5da261a against the whole run of
5586bf4. Between them the count window moved to one wire with a two-flop
decision, the window comparator was added, the amplitude loop's bypass follows
aac_fast from the controller, the pump's bias follows vco_en, and the relock
and loss rules changed (design notes, "Count window and controller repairs").
All figures are from the schematic, the model rows from the model on schematic
parameters.

.. list-table::
   :header-rows: 1

   * - row
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - cold_start (us)
     - 3.004
     - 3.0159
     - 3.209
     - 3.3361
     - 2.9395
     - 2.6331
   * - relock (us)
     - 0.4964
     - 0.7549
     - 0.502
     - 0.7549
     - 0.5087
     - 0.7549
   * - range_low (GHz)
     - 7.3629
     - 7.3627
     - 7.161
     - 7.1608
     - 7.5609
     - 7.5615
   * - range_high (GHz)
     - 8.5917
     - 8.5922
     - 8.4179
     - 8.4179
     - 8.7334
     - 8.7326
   * - band_overlap (%)
     - 107.21
     - 106.87
     - 74.61
     - 74.59
     - 133.52
     - 133.71
   * - divide_all_bands
     - 3
     - 0
     - 32
     - 2
     - 0
     - 0
   * - bandwidth_low (MHz)
     - 3.9693
     - 3.986
     - 4.0185
     - 4.0399
     - 3.6279
     - 3.6316
   * - bandwidth_high (MHz)
     - 5.183
     - 5.1191
     - 4.8488
     - 4.8644
     - 5.4328
     - 5.4448
   * - peaking (dB)
     - 0.9832
     - 0.9806
     - 0.859
     - 0.8563
     - 1.2033
     - 1.2025
   * - power_analog (mW)
     - 13.837
     - 14.628
     -
     -
     -
     -
   * - lock (ps)
     - 5.265
     - 5.283
     - 8.768
     - 8.631
     - 8.459
     - 8.942
   * - model_agreement (%)
     - 12.31
     - 14.63
     - 10.4
     - 10.46
     - 15.4
     - 15.95
   * - logic_bench
     - 0
     - 0
     -
     -
     -
     -
   * - logic_reset
     - 0
     - 0
     -
     -
     -
     -

The relock figure is now the later of the phase-error instant and the rise of
locked, so it rose from about 0.5 us to the relock count's 0.72 to 0.76 us.