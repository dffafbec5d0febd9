Bench times
===========

Wall and CPU minutes of each bench in the whole sign-off run of commit ae3b007
(.ci/run on a clean clone with an empty HOME, 2026-12-22, on an eight-core
machine that ran little else; its first minutes shared the machine with three
short hand-run decks). The run took 40.2 minutes of wall and .ci/run printed
266.3 CPU minutes for everything it ran, against the 60 minutes and 180 CPU
minutes that the run must stay under. The wall time is met; the CPU time is
not, and stands in the pending list as cpu_budget.

signoff starts every bench and corner at once (make signoff passes -j 24), and
each bench runs its independent decks in worker processes, a third of the
cores each, rounded up. Under that load a bench's wall is close to the whole
run's, so each bench's minutes in signoff/overquadclock.toml hold at least
twice the whole run's wall (80 minutes), and a host 1.5 times slower still
fits. The wall time of a bench is the span of its run folder's command log.
Its CPU time is the bench's own count of the decks it ran (the "CPU of the
decks" line at the end of its log), which leaves out the benches' Python; the
power and logic benches print no such count. The budget is the architecture's
CPU target a corner, and the last two columns are the same bench in the whole
run of 5586bf4. The pump and window comparator benches have no row, so the
whole run does not run them (make pump-check, make vwin-check).

.. bench times: written by doc/bench_times.py from the run folders; do not edit by hand

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - wall
     - CPU
     - budget
     - minutes
     - 5586bf4 wall
     - 5586bf4 CPU
   * - vco
     - tt
     - 31.4
     - 41.3
     - 13
     - 110
     - 30.8
     - 43.3
   * - vco
     - slow
     - 32.1
     - 43.0
     - 13
     - 110
     - 31.7
     - 45.0
   * - vco
     - fast
     - 31.3
     - 41.6
     - 13
     - 110
     - 31.1
     - 43.5
   * - loop
     - tt
     - 36.9
     - 24.6
     - 16
     - 100
     - 31.7
     - 20.3
   * - loop
     - slow
     - 36.0
     - 24.0
     - 16
     - 100
     - 30.1
     - 18.9
   * - loop
     - fast
     - 36.7
     - 24.2
     - 16
     - 100
     - 30.9
     - 19.3
   * - model
     - tt
     - 23.8
     - 18.6
     - 6
     - 90
     - 23.9
     - 18.4
   * - model
     - slow
     - 24.4
     - 18.4
     - 6
     - 90
     - 25.3
     - 18.9
   * - model
     - fast
     - 21.8
     - 16.9
     - 6
     - 90
     - 22.7
     - 17.6
   * - power
     - tt
     - 9.1
     - not counted
     - 6
     - 90
     - 7.2
     - not counted
   * - logic
     - once
     - 1.5
     - not counted
     - 8 with the flow
     - none
     - 0.9
     - not counted

.. end of bench times

The rows took 36.9 minutes, and the planted faults and the rest of .ci/run
(packages and the unit tests) 3.3 more.

Where the time goes
-------------------

The vco bench's own counts, in CPU seconds, are between 476 and 516 s for the
settling runs and presets, 1867 to 2033 s for the band decks and 73 to 112 s
for the gain decks a corner. A band deck holds the oscillator, its amplitude
loop and bias, div2q, div16, the counter and the dummy loads for about
13.4 ns, and its time step stays near 2.2 ps (design notes, "Coarser time step
in the band decks"), so the plan's 13 CPU minutes a corner is out of reach
with the divider check in every band deck.

The model bench's counts, in CPU seconds, are 9 s for the bias, 199 to 267 s
for the cold start, 97 to 129 s for the tuning, 161 to 171 s for standby and
restart, 103 to 107 s for the pump, 423 to 455 s for the bypass opening and 9
to 11 s for the RTL with the model a corner.

The loop bench's counts, in CPU seconds, are 531 to 564 s for the start, 207
to 217 s for the slow-tuning deck, 469 to 478 s for the transistor run, 167
to 178 s for the settling run and 50 to 56 s for the zero-charge decks a
corner. Against the run of 5586bf4 the start grew by about 2.5 CPU minutes a
corner (the settling runs of the two search bands, and the chosen band settled
for 80 ns, for the kicked presets), and the slow-tuning deck adds about 3.5.

Figures before and after
------------------------

Every row's figure in the whole run of 5586bf4 against the whole run of
ae3b007. Between them the amplitude set point moved to rhigh, the loop
bench's start presets the oscillator's kicked nodes and its search decks
share them, and the loop model and the phase-domain stand-in carry the loaded
C2, the varactors' charge on vctrl and the slow part of the tuning (design
notes, "Loop response and drift after the search"). All figures are from the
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
   * - cold_start (us)
     - 3.0159
     - 2.984
     - 3.3361
     - 3.3185
     - 2.6331
     - 2.9879
   * - relock (us)
     - 0.7549
     - 0.7549
     - 0.7549
     - 0.7549
     - 0.7549
     - 0.7549
   * - range_low (GHz)
     - 7.3627
     - 7.3643
     - 7.1608
     - 7.1727
     - 7.5615
     - 7.5663
   * - range_high (GHz)
     - 8.5922
     - 8.5923
     - 8.4179
     - 8.4355
     - 8.7326
     - 8.7377
   * - band_overlap (%)
     - 106.87
     - 107.58
     - 74.59
     - 70.79
     - 133.71
     - 134.03
   * - divide_all_bands
     - 0
     - 0.0
     - 2
     - 2.0
     - 0
     - 0.0
   * - bandwidth_low (MHz)
     - 3.986
     - 4.1106
     - 4.0399
     - 3.9325
     - 3.6316
     - 3.8524
   * - bandwidth_high (MHz)
     - 5.1191
     - 5.1411
     - 4.8644
     - 4.7879
     - 5.4448
     - 5.2717
   * - peaking (dB)
     - 0.9806
     - 0.9616
     - 0.8563
     - 0.8703
     - 1.2025
     - 1.1559
   * - power_analog (mW)
     - 14.628
     - 14.662
     -
     -
     -
     -
   * - lock (ps)
     - 5.283
     - 5.275
     - 8.631
     - 5.439
     - 8.942
     - 8.552
   * - model_agreement (%)
     - 14.63
     - 13.45
     - 10.46
     - 6.88
     - 15.95
     - 9.83
   * - logic_bench
     - 0
     - 0.0
     -
     -
     -
     -
   * - logic_reset
     - 0
     - 0.0
     -
     -
     -
     -
