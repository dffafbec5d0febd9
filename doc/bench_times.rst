Bench times
===========

The whole sign-off run of commit 0324da7 (.ci/run on a clean clone with an
empty HOME, 2026-12-23, on an eight-core machine that also ran a ripple check
of two ngspice processes for its first 35 minutes) took 47.2 minutes of wall,
and .ci/run printed 309.4 CPU minutes for everything it ran, against the 60
minutes and 180 CPU minutes that the run must stay under. The wall time is
met; the CPU time is not, and stands in the pending list as cpu_budget.

signoff starts every bench and corner at once (make signoff passes -j 24).
Each bench runs its independent decks in worker processes, a third of the
cores each, rounded up, and every ngspice run takes one of the machine's core
slots (benches/cores.py), so no more decks run at once than there are cores.
A bench's wall is then close to the whole run's, and each bench's minutes in
signoff/overquadclock.toml hold at least twice its wall here. The wall time of
a bench runs from the first file of its run folder to its command log, and its
CPU time is the bench's own count of its decks, which leaves out the benches'
Python; the power and logic benches print no such count. The last two columns
are the same bench in the whole run of ae3b007.

.. bench times: written by doc/bench_times.py from the run folders; do not edit by hand

Wall and CPU minutes of each bench in the whole sign-off run of commit 0324da7 (.ci/run on a clean clone with an empty HOME, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - wall
     - CPU
     - minutes
     - ae3b007 wall
     - ae3b007 CPU
   * - vco
     - tt
     - 43.5
     - 47.1
     - 110
     - 31.4
     - 41.3
   * - vco
     - slow
     - 39.1
     - 53.4
     - 110
     - 32.1
     - 43.0
   * - vco
     - fast
     - 41.7
     - 50.3
     - 110
     - 31.3
     - 41.6
   * - loop
     - tt
     - 38.4
     - 29.1
     - 100
     - 36.9
     - 24.6
   * - loop
     - slow
     - 35.1
     - 27.9
     - 100
     - 36.0
     - 24.0
   * - loop
     - fast
     - 41.2
     - 28.3
     - 100
     - 36.7
     - 24.2
   * - model
     - tt
     - 35.8
     - 19.2
     - 90
     - 23.8
     - 18.6
   * - model
     - slow
     - 36.2
     - 18.3
     - 90
     - 24.4
     - 18.4
   * - model
     - fast
     - 36.1
     - 17.4
     - 90
     - 21.8
     - 16.9
   * - power
     - tt
     - 8.9
     - not counted
     - 90
     - 9.1
     - not counted
   * - logic
     - once
     - 1.3
     - not counted
     - none
     - 1.5
     - not counted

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
