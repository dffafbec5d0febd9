Ripple check
============

The ripple counter counts ck90 over a window that the controller marks with
two pulses on one wire, cnt_mark. Each rising edge of mark is decided by one
TSPC flop on rising clkb (falling ck90) and taken a cycle later by a second
TSPC flop on the same edge, whose output clocks a static master-slave toggle
of clocked inverters. The toggle's output is the window. A single-phase latch
passes the toggle to open while clock_late is low, and a nand with clock_late
gives gclk, the clock of the 12-bit TSPC ripple counter. clkb is buffered from
the clk pin by three inverters, and clock_late is clkb delayed by four more.

The start and the stop of a window are both rising marks decided by the same
flop and passed by the same flop, toggle and latch, so neither a skew between
two lines nor a difference between a flop's rising and falling decisions
enters the count. Because the second flop samples the first a whole cycle
after its decision, a late resolution of the first flop near its decision
point no longer delays the toggle, which moves at the same time after clkb at
every phase of the mark. The slave's pull-up is clocked by marked_late, one
inverter after marked, so that the master and the slave never conduct through
their pull-ups together. cnt_clr clears the toggle (window closed) and the
counter, and is applied while mark is low.

.. list-table::
   :header-rows: 1

   * - node
     - meaning
   * - sampled
     - mark decided on rising clkb
   * - markedb, marked
     - the decision taken again a cycle later, and its inverse
   * - marked_late
     - marked delayed by one inverter, clocks the slave's pull-up
   * - toggle_q
     - window state, one toggle for each rising marked
   * - clock_late
     - clkb delayed by four inverters
   * - open
     - toggle_q passed while clock_late is low
   * - gclk
     - clock_late while open is high, the counter's clock

The delays below come from one-window decks of the check's own deck with the
inner nodes saved (schematic). Both toggle edges reach the latch while
clock_late is high, and open follows in the low half that comes next. The
margins are the time from open's edge to the next rising clock_late. The least
of them is at the closing edge at slow, where the latch passes the window's
end about 95 ps after clock_late falls, and at the opening edge at fast, where
toggle_q rises 24 ps after clock_late.

.. list-table::
   :header-rows: 1

   * - corner, ck90
     - clock_late after clkb
     - toggle_q after clkb, opening and closing
     - toggle_q after clock_late rises, opening and closing
     - open ahead of the next clock_late rise, opening and closing
   * - tt, 4.30 GHz
     - 128 ps
     - 158 and 184 ps
     - 32 and 60 ps
     - 75 and 53 ps
   * - slow, 4.21 GHz
     - 164 ps
     - 215 and 255 ps
     - 52 and 94 ps
     - 54 and 22 ps
   * - fast, 4.37 GHz
     - 95 ps
     - 117 and 134 ps
     - 24 and 42 ps
     - 84 and 69 ps

Bench
-----

``make ripple-check`` runs ``signoff sim checks/ripple.toml ripple_check`` at
tt, slow and fast and then collects model/count_offsets.json from the three
corners. The deck drives div2q from a sine across its inputs with the IP's
loads on its outputs, so ck90 has the converter's own edges, and loads ck0,
ck180 and ck270 with TSPC stages. Each window runs exactly 6 ck90 periods
from one mark rise to the next (marks of 0.4 ns), and each window starts 5 ps
later in the period than the one before, so the windows sweep a whole period
in 5 ps steps. The count is never cleared between windows: a window's count
is the difference of the readings as it opens and as the next window opens,
at least 0.88 ns after its carries have settled. The
measurement (benches/ripple_check.py, tests in tests/test_ripple_check.py)
requires every window to open once between its marks and close once before
the next, its retimed length to be within 0.4 period of the marks' length
(open rises and falls with different delays), and the count to equal the
number of periods. The decks are split 25 windows to a deck and run in a pool
sized from the cores. At slow, div2q driven this way gives no steady ck90 at
4.75 GHz, so that frequency is left out.

The gate phase is the first mark's rise after ck90's last rising edge, as a
fraction of the period. model/count_offsets.json holds, for each corner and
frequency, the phases and the count minus the number of periods at each.

Results
-------

The sweep below is of the schematic on commit f2df42a with this change, with
windows of exactly 6 periods. It was not run through ``make ripple-check``:
its decks were run by a driver outside the repository that calls the bench's own deck and measurement (``run_deck``),
three at a time on three cores, and model/count_offsets.json was written from
the results with the bench's ``offsets``. The decks took 72 CPU minutes.

.. list-table::
   :header-rows: 1

   * - corner
     - ck90, GHz
     - phases swept
     - phases counting 6
     - other phases (offset)
   * - tt
     - 3.68
     - 55 of 55
     - 55
     - none
   * - tt
     - 4.00
     - 51 of 51
     - 51
     - none
   * - tt
     - 4.30
     - 47 of 47
     - 47
     - none
   * - slow
     - 3.58
     - 56 of 56
     - 56
     - none
   * - slow
     - 4.00
     - 51 of 51
     - 51
     - none
   * - slow
     - 4.21
     - 48 of 48
     - 48
     - none
   * - fast
     - 3.78
     - 53 of 53
     - 53
     - none
   * - fast
     - 4.00
     - 51 of 51
     - 51
     - none
   * - fast
     - 4.37
     - 46 of 46
     - 46
     - none

Every window at every corner and frequency counts 6, opens and closes once,
and lasts within 0.4 period of its marks, including the phases at the first
flop's decision point. The offsets file therefore holds zeros only. The
window closes up to 0.95 ns after its stop mark at slow (3.58 GHz), 0.86 ns
at tt and 0.80 ns at fast, and the last carry of the 12-bit count settles up
to 1.84 ns after the stop mark at slow. One ck90 period of this delay is the
second flop's.

Divide check
------------

The vco bench's divide check drives cnt_mark with one pulse at each edge of
two windows, 6.0 to 7.2 ns and 10.0 to 11.6 ns, and reads each count 1.2 ns
or more after its stop mark. The first window opens once ck90's duty cycle
has settled at slow, and the second starts as vctrl steps from 0.9 to 0.3 V
(9.8 to 10.0 ns at slow). A count must lie within one of the quadrature
cycles between the two mark rises.

``signoff sim signoff/overquadclock.toml vco --corner slow`` on this change
was stopped from outside after 10 of the 32 band decks, so it printed no
divide_all_bands figure. Read with the bench's own check (``feedback_errors``,
``window_error`` and ``read_count``), those 10 decks (bands 0 to 9) gave no
divider error. The first windows counted 4 or 5 for 4.81 to 5.05 quadrature
cycles and the second 6 or 7 for 6.34 to 6.66. Bands 10 to 31 were not run
on this change. Note that the window now closes up to 0.95 ns after its stop
mark at slow, so the 1.2 ns from the stop mark to the read leaves less time
for the carry than before.
