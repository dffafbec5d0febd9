Bench times
===========

The last whole sign-off run, of commit 4c7b9d8 (.ci/run on a clean clone with
an empty HOME, 2026-12-23, on an idle eight-core machine), took 53.7 minutes of
wall, and .ci/run printed 381.0 CPU minutes for everything it ran, against the
60 minutes and 180 CPU minutes that the run must stay under. The CPU time
stands in the pending list as cpu_budget. The run before, of b84a601, took
47.7 minutes and 335.0 CPU minutes, and that of 356a297 59.8 and 429.3.
The quad and div2q benches are decks that print no CPU count. The table gives
the wall of each of their runs. Alone, a quad run takes 1.3 to 1.8 CPU minutes
and a div2q run about 6 on the schematic. The vco, loop, model and power
benches' limits of 120 minutes, the quad bench's 15 and div2q's 50 minutes a
run hold at least twice their longest wall in this run.

signoff starts every bench and corner at once (make signoff passes -j 24).
Each bench runs its independent decks in worker processes, a third of the
cores each, rounded up, and every ngspice run takes one of the machine's core
slots (benches/cores.py), so no more decks run at once than there are cores.
A bench's wall is then close to the whole run's, and each bench's minutes in
signoff/overquadclock.toml hold at least twice its wall here. The wall time of
a bench runs from the first file of its run folder to its command log, and its
CPU time is the bench's own count of its decks, which leaves out the benches'
Python; the power and logic benches print no such count. The last two columns
are the same bench in the whole run of 0324da7.

.. bench times: written by doc/bench_times.py from the run folders; do not edit by hand

Wall and CPU minutes of each bench in 4c7b9d8.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - wall
     - CPU
     - minutes
     - b84a601 wall
     - b84a601 CPU
   * - vco
     - tt
     - 45.5
     - 43.1
     - 120
     - 36.7
     - 37.8
   * - vco
     - slow
     - 45.4
     - 46.4
     - 120
     - 44.2
     - 38.9
   * - vco
     - fast
     - 46.3
     - 43.3
     - 120
     - 39.0
     - 37.2
   * - loop
     - tt
     - 42.9
     - 25.7
     - 120
     - 30.6
     - 22.0
   * - loop
     - slow
     - 32.5
     - 23.9
     - 120
     - 27.3
     - 20.8
   * - loop
     - fast
     - 33.8
     - 24.9
     - 120
     - 32.9
     - 21.6
   * - model
     - tt
     - 42.2
     - 17.4
     - 120
     - 24.7
     - 16.0
   * - model
     - slow
     - 29.3
     - 17.2
     - 120
     - 35.2
     - 15.6
   * - model
     - fast
     - 32.3
     - 16.2
     - 120
     - 30.5
     - 14.4
   * - power
     - tt
     - 8.3
     - not counted
     - 120
     - 8.4
     - not counted
   * - logic
     - once
     - 1.9
     - not counted
     - none
     - 1.9
     - not counted
   * - quad
     - 23 runs
     - 3.5 to 6.9 a run
     - not counted
     - 15
     -
     -
   * - div2q
     - 6 runs
     - 14.9 to 21.1 a run
     - not counted
     - 50
     -
     -

.. end of bench times

Against the run of ae3b007 the vco bench's band decks carry counter B and
read their second window later (doc ripple check), and the decks that hold
the whole PLL carry counter B too, which together add about 40 CPU minutes;
the loop bench's transistor step runs its short first-edge deck only on a slip,
and the model bench adds about 1.5 CPU minutes a corner for the loads on vctrl
(design notes, "Sign-off time" and "Counter at the crossings, shared marks and
the loaded C2"). The band decks keep counter B's first two stages alone in this run; the
run of 4e2e4c5 before that cut gave the vco bench 48.3 to 51.4 CPU minutes a
corner, so the cut saved nothing that the spread between runs shows. Where a band
deck's time goes is in the design notes.
