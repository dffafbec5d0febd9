Bench times
===========

CPU minutes of each bench in the whole sign-off run of commit 3e409e5 (a
clean clone, 2026-12-21), against the budget a corner in the architecture's
CPU table. Each ngspice run is single-threaded; its CPU time was read from
/proc every 2 s while the run went on, so each figure is low by up to 2 s a
deck. The whole run took 59 minutes on 8 cores, and .ci/run printed 191.1 CPU
minutes for everything it ran, against the limit of 180, so the budget is not
met (listed as cpu_budget in the pending list).

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - CPU minutes
     - budget
     - what it ran
   * - loop
     - tt
     - 17.2
     - 16
     - amplitude settling and band search in short decks, two whole-PLL runs
       for the lock voltage and local gain, the ten transistor cycles, the
       400 ns phase-domain settling run, the zero-charge phases of both
       feedback edges and the model (the bench's own count: 1047 s)
   * - loop
     - slow
     - 16.9
     - 16
     - as at tt (1029 s)
   * - loop
     - fast
     - 18.3
     - 16
     - as at tt (1109 s)
   * - vco
     - tt
     - 52.9
     - 13
     - two 200 ns amplitude settling runs, preset trials, 32 band decks with
       the dividers and ripple counter, each stepping vctrl from 0.9 to
       0.3 V, and 22 short decks for the local gain
   * - vco
     - slow
     - 6.1
     - 13
     - stopped at band 31's preset check
   * - vco
     - fast
     - 51.6
     - 13
     - as at tt
   * - model
     - tt
     - 9.4
     - 6
     - filter, preset and bias decks, a 300 ns cold start and a 60 ns
       restart of the oscillator, the tuning of six bands, the pulsed pump
       deck, and the RTL with the model in Icarus (0.2)
   * - model
     - slow
     - 4.6
     - 6
     - stopped at the cold start's settling check
   * - model
     - fast
     - 5.8
     - 6
     - stopped at the restart's settling check
   * - power
     - tt
     - 3.6
     - 6
     - 12 ns of the whole PLL at band 16 with vctrl at vdd/2, after a short
       settling of the core; no search or alignment
   * - logic
     - once
     - 0.1
     - 8 with the flow
     - the logic bench's 31 cases and the reset test in Icarus
   * - planted logic fault
     - once
     - 0.1
     - 10 for all faults
     - the logic bench on the patched copy

The pump bench is in the configuration for `make pump-check`, but no row
reads its figures and the whole run did not run it; the model and loop
benches run its pulsed deck themselves.

The vco bench is the largest share. The ripple counter's 255 transistors
triple the cost of each time step of a band deck, and each deck needs the
dividers' start-up and a whole feedback period at both vctrl ends, about
90 CPU seconds a band. Ways to meet its budget (fewer settling runs, a
counter window shared between bands, a coarser step where only edges are
counted) are still to be tried.

Every deck now saves only the vectors it reads, and the band decks carry the
ripple counter's first eight stages, cut from the IP's netlist when the bench
runs. With these changes `signoff sim` at tt, on the machine shared with
other runs, took 2435 CPU seconds for the vco bench (3435 in the whole run,
both by the bench's own count), 862 for the loop bench (1166) and 650 for the
model bench (712). At fast the vco bench took 2881 (3383) on a busier
machine. Saving fewer vectors leaves every written waveform the same to the
last digit. The shorter counter moves the band frequencies by 0.04 MHz at
most and by 0.10 MHz in band 18 at tt, which is the size of the shift that an
unconnected source with time points of its own gives band 18 (0.04 to
0.08 MHz). Every result is as before, except the band overlap at fast
(155.05 % against 155.03 %). A band deck still takes 50 to 70 CPU seconds, so
the vco bench stays over its budget.

The whole PLL on transistors (about 700 PSP devices) advances about 8.7 CPU
seconds a simulated ns with KLU at tt, against 10 to 15 with the default
solver, so a whole-transistor settling run of 600 ns would take about 90
minutes a corner. That is why the loop bench uses the two runs described in
the README.
