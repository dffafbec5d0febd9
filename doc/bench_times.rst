Bench times
===========

CPU minutes of each bench in the whole sign-off run of commit 06586be (a
clean clone, 2026-12-20), against the budget a corner in the architecture's
CPU table. Each ngspice run is single-threaded; its CPU time was read from
/proc every 2 s while the run went on, so each figure is low by up to 2 s a
deck. The whole run took 28 min 14 s on 8 cores, and .ci/run printed 115.9
CPU minutes for everything it ran, against the limit of 180. The whole run
of commit 0d01752, which changes only how decks round their stop time, gave
the same figures in 26 min 57 s and 107.8 CPU minutes.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - CPU minutes
     - budget
     - what it ran
   * - loop
     - tt
     - 27.8
     - 16
     - settling of the amplitude loop (250 ns), band search and lock voltage
       (7 short decks), three 20 ns whole-PLL runs for the lock voltage, the
       ten transistor cycles (about 48 ns of the whole PLL), a 20 ns
       alignment and the 252 ns settling run of the loop path
   * - loop
     - slow
     - 26.9
     - 16
     - as at tt
   * - loop
     - fast
     - 0.0
     - 16
     - stopped at start-up of the amplitude settling run
   * - power
     - tt
     - 20.4
     - 6
     - settling, search, three whole-PLL runs for the lock voltage and 40 ns
       of the whole PLL in lock
   * - vco
     - tt
     - 19.0
     - 13
     - settling, 64 band points of the oscillator core (6 ns each) and two
       divider decks (16 ns each)
   * - vco
     - slow
     - 18.3
     - 13
     - as at tt
   * - vco
     - fast
     - 0.0
     - 13
     - stopped at start-up of the amplitude settling run

Every bench that ran is over its budget, and the total stays under the
limit only because the fast corner stops at start-up. With loop and vco
running at fast as they do at slow, the run would take about 162 CPU
minutes before any of the benches still to be built. The plan's cuts are
therefore still needed: the power bench without search and alignment, a
phase-domain settling run, and oscillator decks started by a current kick
with preset held nodes.

The whole PLL on transistors (about 700 PSP devices) advances about 8.7 CPU
seconds a simulated ns with KLU at tt (the 20 ns whole-PLL run took 173 s in
a signoff sim of the loop bench), against 10 to 15 with the default solver.
The oscillator core takes about 2 CPU seconds a simulated ns, and the loop
path with behavioural oscillator and dividers about 2. A whole-transistor
settling run of 600 ns would therefore take about 90 minutes a corner, which
is why the loop bench uses the two runs described in the design notes.
