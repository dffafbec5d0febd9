Ripple check
============

The ripple counter counts ck90 over windows that the controller marks with
pulses on one wire, cnt_mark. Each rising edge of mark is decided by one TSPC
flop on rising clkb (falling ck90) and taken a cycle later by a second TSPC
flop on the same edge, whose output clocks a static master-slave toggle of
clocked inverters. A single-phase latch passes the toggle to open while
clock_late is low. Counter A counts while open is high and counter B while it
is low, so every mark closes one counter's window and opens the other's, and
each clock_late edge goes to exactly one counter. A nand with clock_late gives
gclk, the clock of counter A. Counter B's nand takes the inverse of open and
clock_late delayed by two inverters, which gives open more time to settle at
B's nand than at A's. clkb is buffered from the clk pin by three inverters,
and clock_late is clkb delayed by four more. Each counter is 12 TSPC stages.
The first is the plain tspc cell, and the others are tspc_hold, whose carry is
its state node buffered by two inverters, so that every stage after the first
is clocked rail to rail.

Because every window edge is a rising mark decided by the same flop and passed
by the same flop, toggle and latch, neither a skew between two lines nor a
difference between a flop's rising and falling decisions enters the count. A
mark decided one edge early near the flop's decision point shortens one
window by a period and lengthens the next by as much, so the counts of
adjacent windows still add up. The slave's pull-up is clocked by marked_late,
one inverter after marked, so that the master and the slave never conduct
through their pull-ups together. cnt_clr clears the toggle (window A closed,
window B open) and both counters, and is applied while mark is low.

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
     - toggle_q passed while clock_late is low, high while counter A counts
   * - gclk
     - clock_late while open is high, the clock of counter A
   * - clock_late_b, openb
     - clock_late delayed by two inverters, and open inverted
   * - gclk_b
     - clock_late_b while openb is high, the clock of counter B

Timing
------

The delays below come from one-window decks of the ripple counter alone with
the inner nodes saved, ck90 from a driven clock with 25 ps edges, both
counters' outputs loaded with 5 fF, on the circuits of commit e28900d
(schematic, hand-run decks in a scratch folder, each about 1.5 CPU minutes).
Both toggle edges reach the latch while clock_late is high, and open follows
in the low half that comes next. The margins are the time from open's edge to
the next rising clock_late (counter A) and to the next rising clock_late_b
(counter B, whose nand sees openb one inverter later).

.. list-table::
   :header-rows: 1

   * - corner, ck90
     - toggle_q after clock_late rises, opening and closing of A
     - open ahead of the next clock_late rise, opening and closing of A
     - open ahead of the next clock_late_b rise, closing and opening of B
   * - fast, 4.37 GHz
     - 22 and 40 ps
     - 84 and 70 ps
     - 126 and 112 ps
   * - slow, 4.75 GHz
     - 58 and 96 ps
     - 28 and 9 ps
     - 103 and 77 ps
   * - slow_cold, 4.75 GHz
     - 51 and 90 ps
     - 38 and 18 ps
     - 113 and 86 ps

At slow devices and 4.75 GHz the latch passes A's closing edge only 9 ps
ahead of clock_late, and the first gclk pulse after it is 78 ps wide against
100 to 110 ps. All four windows of 24 periods in these decks counted 24 in
both counters. The latch has the sizes of the single-counter design, whose
closing margin at slow and 4.21 GHz was 22 ps. Wider latch devices were tried
and made it worse (design notes).

Stage delay
-----------

A stage of counter A or B toggles about 260 to 300 ps after its clock at slow
devices (carry4 to carry5, both temperatures), of which the two carry
inverters take about 120 ps, so a carry through all twelve stages settles
about 3.3 ns after the last edge of a window at slow. The controller reads a
counter 16 ns after the mark that closes it.

Bench
-----

``make ripple-check`` runs ``signoff sim checks/ripple.toml ripple_check`` at
tt, slow, fast and the two temperature crossings (slow devices at 1.14 V and
-40 C, slow_cold, and fast devices at 1.26 V and 105 C, fast_hot, each with
its device corner's passives), three at a time, and then collects
model/count_offsets.json from the five corners. The deck drives div2q from a
sine across its inputs with the IP's loads on its outputs, so ck90 has the
converter's own edges, and loads ck0, ck180 and ck270 with TSPC stages and
every count output with 5 fF.

The windows run without gaps, A and B in turn, and come in units of three:
two whole windows side by side, one on each counter, and a spacer one phase
step (20 ps) longer than whole, which moves the next unit one step on in the
period. The units of a frequency sweep a whole period of ck90. A whole window
lasts at least 3.5 ns at tt, 4.5 ns at slow and slow_cold, 3.0 ns at fast and
3.5 ns at fast_hot, rounded up to whole periods, which covers the close after
the stop mark and a carry through every stage. A counter is read 20 ps before
the mark that opens its window and 20 ps before the mark after the one that
closes it, and both readings must have held for 0.3 ns.

The counters are not cleared. The operating point presets every stage's state
node (.ic), and in each deck one counter starts 5 counts below a carry
through every bit (0x7FF to 0x800, or 0xFFF to 0x000), A or B in turn, so
that its first window carries through all twelve stages. The other counter
counts ck90 from the start of the run until the first mark, so its preset is
arbitrary. The four decks of a frequency hold the four carries, and the check
fails a frequency at which a counter did not carry through both.

The measurement (benches/ripple_check.py, tests in tests/test_ripple_check.py)
requires open to switch once between each two marks, each whole window's
retimed length to be within 0.4 period of the marks' distance (open rises and
falls with different delays), each whole window's count to equal its periods,
each pair of whole windows to add up to the periods between the first mark and
the third, and each spacer to count one of the two whole numbers either side
of its length. The gate phase is the window's first mark after ck90's last
rising edge, as a fraction of the period. model/count_offsets.json holds, for
each corner and frequency, the phases of the whole windows and each count
minus the number of periods. The model reads the corners it knows.

The frequencies are the ends of each corner's ck90 range: 3.68 and 4.30 GHz at
tt, 3.58 and 4.21 GHz at slow and slow_cold, 3.78 and 4.37 GHz at fast, and
3.60 and 4.37 GHz at fast_hot (the range of the crossing at 1.14 V and 105 C
starts at 3.60 GHz, doc crossings). The crossing slow_cold has no range figure
of its own. At slow, div2q driven this way gives no steady ck90 at 4.75 GHz,
so that frequency is left to the hand decks above.

Results
-------

RESULTS

Hold
----

HOLD

Divide check
------------

The vco bench's divide check reads counter A. It drives cnt_mark with one
pulse at each edge of two windows, 6.0 to 7.2 ns and 10.45 to 12.05 ns, and
reads each count 1.7 ns after its stop mark, before the clear that comes
between the windows. The first window opens once ck90's duty cycle has
settled at slow. A count must lie within one of the quadrature cycles between
the two mark rises. Counter B counts while A's window is closed, under 32
between the clears, and its upper stages are cut from the band decks as A's
are.

DIVIDE
