Bench times
===========

Wall and CPU minutes of each bench in the whole sign-off run of commit
7cfb7ee (.ci/run on a clean clone with an empty HOME, 2026-12-21, on an
eight-core machine that ran nothing else). The run took 45.9 minutes of wall
and .ci/run printed 333.9 CPU minutes for everything it ran, against the
60 minutes and 180 CPU minutes that the run must stay under. The wall time is
met; the CPU time is not, and stands in the pending list as cpu_budget.

signoff starts every bench and corner at once (make signoff passes -j 24), and
each bench runs its independent decks in worker processes, a third of the
cores each, rounded up. The wall time of a bench is the span of its run
folder's command log. Its CPU time is the bench's own count of the decks it
ran (the "CPU of the decks" line at the end of its log), which leaves out the
benches' Python; the power and logic benches print no such count and run one
process at a time. The budget is the architecture's CPU target a corner, and
the last column the time measured on a clean clone of bba15e7, where every
bench ran its decks one after another.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - wall
     - CPU
     - budget
     - bba15e7 (wall)
   * - vco
     - tt
     - 39.0
     - 57.0
     - 13
     - 74.9
   * - vco
     - slow
     - 40.3
     - 59.9
     - 13
     - 80.8
   * - vco
     - fast
     - 41.5
     - 61.8
     - 13
     - 34.3 (stopped at band 5)
   * - loop
     - tt
     - 39.2
     - 25.5
     - 16
     - 40.1
   * - loop
     - slow
     - 38.0
     - 24.7
     - 16
     - 29.0
   * - loop
     - fast
     - 38.1
     - 25.4
     - 16
     - 28.1
   * - model
     - tt
     - 30.0
     - 19.8
     - 6
     - 26.7
   * - model
     - slow
     - 33.0
     - 24.1
     - 6
     - 26.3
   * - model
     - fast
     - 25.4
     - 17.6
     - 6
     - 27.5
   * - power
     - tt
     - 9.3
     - not counted
     - 6
     - 5.8
   * - logic
     - once
     - 0.5
     - not counted
     - 8 with the flow
     - 0.3
   * - planted faults
     - tt
     - 4.2
     - about 12
     - 10
     - 44.0

The rows took 41.5 minutes and the faults 4.2 more. The pump fault runs the
model bench's dynamics alone, 127 seconds on the clean copy and 125 on the
patched one; the logic fault reruns the logic bench. The rest of .ci/run
(packages and the unit tests) took under a minute.

Where the time goes
-------------------

The vco bench spends 43 to 48 CPU minutes a corner on its 32 band decks
(2599 to 2894 CPU seconds), 11 to 12 on the two settling runs of the band
presets and 2 to 3 on the 24 gain decks. A band deck holds the oscillator,
its amplitude loop and bias, div2q, div16, the counter's first six stages and
the dummy loads, about 350 devices, for about 13.4 ns: the dividers start
about 3.5 ns after the kick, and each vctrl end must hold a whole feedback
period and a count window. The time step stays near 2.2 ps, held there by the
truncation error of the tank and the dividers' edges, so a larger step limit
saves nothing, and looser tolerances save 10 to 15 % but move the frequency by
about 2 MHz (design notes, "Coarser time step in the band decks"). At fast 11
band decks needed a second or third solver setting, and each refused try cost
about 20 CPU seconds of stepping before it was stopped. The plan's 13 CPU
minutes a corner is out of reach with the divider check in every band deck.

The loop bench spends 8.8 to 9.3 CPU minutes a corner finding the lock state
(amplitude settling, the band search and the whole-PLL frequency and gain
runs), 11 to 12 on the short run to the first feedback edge and the ten
transistor cycles, 3.2 to 3.5 on the 400 ns settling run and 1.3 to 1.5 on
the zero-charge decks. The whole PLL on transistors (about 700 PSP devices)
advances about 12 CPU seconds a simulated ns with KLU when the machine is
full, so its runs of about 80 ns a corner take most of the bench, and a
whole-transistor settling run of 600 ns would take about two hours a corner.
That is why the loop bench uses the two runs described in the README. At tt
the short run found the first feedback edge 249.5 ps from the gain run's
prediction and the reference was placed from it, which saved the rerun of the
ten cycles that bba15e7 made.

The model bench spends 9.3 to 12.9 CPU minutes a corner on the cold start,
which must run past the opening of the tail-gate switch (321 to 516 ns after
enable), 3.3 to 3.5 on the standby entry and restart, 1.9 on the pulsed pump
and 2.8 to 5.5 on the tuning of the bands used (six bands at slow, five
elsewhere). Its plan of 6 CPU minutes a corner was
set before the tail-gate amplitude loop lengthened the cold start.

The CPU time of a deck depends on how full the machine is: the same band
deck took 63 to 100 CPU seconds beside different loads while the benches
were built, so these figures hold for a full machine, as in CI.

Figures before and after
------------------------

Every row's figure in the whole run of 7cfb7ee against the same row before
this work: at tt from signoff sim runs of bba15e7, at fast for the model
bench from a signoff sim run of bba15e7, and otherwise from the clean-clone
run of c422b37 (its bench logs), whose benches bba15e7 changed only in the
ripple check. All figures are from the schematic, the model rows from the
model on schematic parameters.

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
     - 7.3632
     - 7.161
     - 7.162
     - none
     - 7.5603
   * - range_high (GHz)
     - 8.5919
     - 8.5927
     - 8.418
     - 8.4183
     - none
     - 8.7329
   * - band_overlap (%)
     - 107.21
     - 107.07
     - 74.8
     - 74.76
     - none
     - 133.43
   * - divide_all_bands
     - 3
     - 3
     - 32
     - 31
     - none
     - 0
   * - cold_start (us)
     - 3.012
     - 3.012
     - 3.234
     - 3.2336
     - 2.6411
     - 2.9395
   * - relock (us)
     - 0.4964
     - 0.4964
     - 0.516
     - 0.5161
     - 0.5333
     - 0.5292
   * - bandwidth_low (MHz)
     - 4.1137
     - 4.1235
     - 4.18
     - 4.1902
     - 3.694
     - 3.7091
   * - bandwidth_high (MHz)
     - 5.418
     - 5.4101
     - 5.20
     - 5.2046
     - 5.4889
     - 5.4957
   * - peaking (dB)
     - 0.9612
     - 0.9597
     - 0.84
     - 0.8379
     - 1.1888
     - 1.1855
   * - lock (ps)
     - 6.987
     - 6.987
     - 9.485
     - 9.485
     - 9.012
     - 9.012
   * - model_agreement (%)
     - 11.13
     - 11.15
     - 10.25
     - 10.25
     - 12.55
     - 12.55
   * - power_analog (mW)
     - 13.803
     - 13.803
     -
     -
     -
     -

logic_bench and logic_reset stay at 0, and both planted faults are caught.
The lock, power and logic figures are unchanged. The others moved where this
work changed what a deck simulates, and the design notes ("Sign-off time")
give each cause: the model rows by 0.25 % at most, except cold_start at fast,
which now takes one more count window (0.26 us), from held nodes 0.2 mV apart
after the shorter cold start; the vco rows at tt by 0.8 MHz and 0.14 % of
overlap, from presets trimmed to settling runs that end at 200 ns; one first
window at slow that now reads within one count; and model_agreement at tt by
0.02 %, from the reference placed by the short run. The fast vco figures are
the first since the bench stopped at band 5.
