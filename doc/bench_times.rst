Bench times
===========

Wall times of each bench run in the whole sign-off run of 2026-12-20 (the
clean-clone CI run whose results the README's table gives), read from the
first and last files of each run folder. The machine has 8 cores; the seven
runs went in parallel while four design jobs also ran, so each time is longer
than the same run alone. The whole run took 37 minutes from the first
command to the verdict, of which the specification check took 36.7 minutes.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - wall time
     - what it ran
   * - loop
     - tt
     - 26 min 30 s
     - settling of the amplitude loop (250 ns), band search and lock voltage
       (8 short decks), alignment (20 ns of the whole PLL), then the ten
       transistor cycles, where it stopped on the detector's start state; the
       settling run did not start
   * - loop
     - slow
     - 36 min 44 s
     - the whole bench: the above, the ten transistor cycles and the 252 ns
       settling run
   * - loop
     - fast
     - 5 s
     - stopped at start-up of the amplitude settling run
   * - power
     - tt
     - 26 min 16 s
     - settling, search, alignment and 40 ns of the whole PLL in lock
   * - vco
     - tt
     - 32 min 35 s
     - settling, 64 band points of the oscillator core (6 ns each) and two
       divider decks (16 ns each)
   * - vco
     - slow
     - 31 min 59 s
     - as at tt
   * - vco
     - fast
     - 5 s
     - stopped at start-up of the amplitude settling run

Measured rates on this machine: the oscillator core advances about 2 CPU
seconds a simulated ns, the loop path with behavioural oscillator and
dividers about 3.7, and the whole PLL on transistors (about 700 PSP devices)
10 to 15. A whole-transistor settling run of 600 ns would therefore take more
than two hours a corner, which is why the loop bench uses the two runs
described in the design notes.
