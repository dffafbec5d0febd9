Bench times
===========

The last whole sign-off run, of commit 356a297 (.ci/run on a clean clone with
an empty HOME, 2026-12-23, on an idle eight-core machine), took 59.8 minutes of
wall, and .ci/run printed 429.3 CPU minutes for everything it ran, against the
60 minutes and 180 CPU minutes that the run must stay under. It ran the quad
bench (23 runs) and div2q's own configuration beside the whole IP for the
first time, with the redesigned div2q converters that the IP did not keep.
The run before, of 0324da7, took 47.2 minutes and 309.4 CPU minutes. The CPU
time stands in the pending list as cpu_budget. The quad and div2q benches are
decks that print no CPU count; the table gives the wall of each of their
runs, and alone a quad run takes 1.3 to 1.8 CPU minutes and a div2q run about
6 on the schematic. After this run the vco, loop, model and power benches' limits went to 120
minutes, twice the whole run's wall, and the quad bench's to 15 and div2q's to
50 minutes a run, twice their longest run.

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

Wall and CPU minutes of each bench in the whole run of 356a297 (clean clone, 2026-12-23, with the redesigned converters that the IP did not keep).

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - wall
     - CPU
     - minutes
     - 0324da7 wall
     - 0324da7 CPU
   * - vco
     - tt
     - 53.0
     - 50.4
     - 110
     - 43.5
     - 47.1
   * - vco
     - slow
     - 48.4
     - 47.0
     - 110
     - 39.1
     - 53.4
   * - vco
     - fast
     - 51.0
     - 51.1
     - 110
     - 41.7
     - 50.3
   * - loop
     - tt
     - 38.4
     - 29.6
     - 100
     - 38.4
     - 29.1
   * - loop
     - slow
     - 40.9
     - 28.9
     - 100
     - 35.1
     - 27.9
   * - loop
     - fast
     - 41.8
     - 29.7
     - 100
     - 41.2
     - 28.3
   * - model
     - tt
     - 36.8
     - 20.5
     - 90
     - 35.8
     - 19.2
   * - model
     - slow
     - 55.0
     - 21.1
     - 90
     - 36.2
     - 18.3
   * - model
     - fast
     - 33.8
     - 19.3
     - 90
     - 36.1
     - 17.4
   * - power
     - tt
     - 11.1
     - not counted
     - 90
     - 8.9
     - not counted
   * - logic
     - once
     - 2.2
     - not counted
     - none
     - 1.3
     - not counted
   * - quad
     - 23 runs
     - 3.9 to 7.2 a run
     - not counted
     - 12
     -
     -
   * - div2q
     - 5 runs and 1 failed
     - 17.7 to 24.6 a run
     - not counted
     - 30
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
