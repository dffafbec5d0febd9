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
is clocked rail to rail. The state node of a stage rises and falls only while
its clock is high, and the carry into x1 is high for about 150 ps at 4.21 GHz,
so tspc_hold's output pull-down is twice tspc's. Weak keepers hold a stopped
stage's floating nodes, and the one on first is fed from first itself, so it
never pulls first down while the stage evaluates.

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

The delays below come from decks of the ripple counter alone with the inner
nodes saved, ck90 from a driven clock with 25 ps edges, three windows of 24
periods on A, B and A, and both counters' outputs loaded with 5 fF, on commit
22a9168 (schematic, hand-run decks, about 1.5 CPU minutes each). Both toggle
edges reach the latch while clock_late is high, or within a few ps of its
fall at 4.75 GHz, and open follows in the low half that comes next. The
margins are the time from open's edge to the next rising clock_late (counter
A) and to the next rising clock_late_b (counter B, whose nand sees openb one
inverter later).

.. list-table::
   :header-rows: 1

   * - corner, ck90
     - toggle_q after clock_late rises, opening and closing of A
     - open ahead of the next clock_late rise, opening and closing of A
     - open ahead of the next clock_late_b rise, closing and opening of B
   * - fast, 4.37 GHz
     - 22 and 40 ps
     - 84 and 70 ps
     - 127 and 113 ps
   * - slow, 4.21 GHz
     - 47 and 86 ps
     - 59 and 31 ps
     - 138 and 106 ps
   * - slow, 4.75 GHz
     - 58 and 96 ps
     - 28 and 9 ps
     - 104 and 78 ps
   * - slow_cold, 4.75 GHz
     - 51 and 90 ps
     - 38 and 18 ps
     - 114 and 87 ps

Every window in these decks counted 24 in its counter. At slow devices and
4.75 GHz the latch passes A's closing edge only 9 ps ahead of clock_late, and
a gclk pulse at a window edge comes 78 ps wide against 100 to 110 ps. The latch
has the sizes of the single-counter design, whose closing margin at slow and
4.21 GHz was 22 ps. Wider latch devices were tried and lost a period at
4.75 GHz (design notes). The 4.75 GHz decks put the marks at one phase only.

Stage delay
-----------

A hold stage passes a carry about 320 ps after its clock at slow devices and
-40 C (carry4 to carry5 in a hand deck at 4.21 GHz on commit 22a9168, 0.5 CPU
minutes), of which the two carry inverters take about 165 ps, so a carry
through all twelve stages settles about 3.6 ns after the last edge of a
window there. The controller reads a counter 16 ns after the mark that
closes it.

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
minus the number of periods.

The frequencies are the ends of each corner's ck90 range: 3.68 and 4.30 GHz at
tt, 3.58 and 4.21 GHz at slow and slow_cold, 3.78 and 4.37 GHz at fast, and
3.60 and 4.37 GHz at fast_hot (the range of the crossing at 1.14 V and 105 C
starts at 3.60 GHz, doc crossings). The crossing slow_cold has no range figure
of its own. At slow, div2q driven this way gives no steady ck90 at 4.75 GHz,
so that frequency is left to the hand decks above. The windows start 5 ns
into the run at tt and fast, 8 ns at fast_hot and 9 ns at slow and slow_cold,
once ck90 runs steadily, and the check refuses a whole window whose marks lie
more than 0.01 period from whole periods of ck90.

Results
-------

Four runs of the check are recorded here, all of the schematic. The first,
``make ripple-check`` on commit e28900d (three corners at a time), ran every
corner, but its stages had the output pull-down of tspc (1 um) with a carry
buffer twice as wide, which a hand deck later showed to miss a falling toggle
of x1 at slow_cold (design notes). The third ran the corners where that
matters on the stages as they now are.

.. list-table:: First run, commit e28900d, ``make ripple-check``
   :header-rows: 1

   * - corner
     - ck90, GHz
     - phase steps
     - whole windows right
     - pairs right
     - spacers right
     - carries
     - CPU minutes
   * - tt
     - 3.68, 4.30
     - 14, 12
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 24.8
   * - slow
     - 3.58, 4.21
     - 14, 12
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 33.0
   * - fast
     - 3.78, 4.37
     - 14, 12
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 23.8
   * - slow_cold
     - 3.58, 4.21
     - 14, 12
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 33.7
   * - fast_hot
     - 3.60, 4.37
     - 14, 12
     - 28 of 28, 23 of 24
     - 14 of 14, 11 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 24.9

"All four" means that counter A and counter B each carried from 0x7FF to
0x800 and from 0xFFF to 0x000 in a whole window. The run took 58 minutes of
wall on three cores and 140 CPU minutes. The one wrong window at fast_hot was
the first window of a deck at 4.37 GHz, 5.1 ns into the run, whose marks lay
15.96 periods apart because ck90 from div2q had not settled (its periods
still moved by up to 3 ps at 5 ns, against under 0.1 ps from 7 ns on). The
start mark fell on the other side of the flop's decision point from the stop
mark, the window opened a period early and counted 17 for 16, and its pair
read 33 for 32. The startup window before it, which is not judged, took the
period back. The check now starts 8 ns into the run at fast_hot and refuses a
whole window whose marks lie more than 0.01 period from whole, which every
window of the other four corners met.

The second run, ``signoff sim checks/ripple.toml ripple_check --corner
fast_hot`` on commit 4270c4d, gave right counts in all four decks at
3.60 GHz (28 whole windows, 14 pairs and 10 spacers) and was stopped in its
first deck at 4.37 GHz, when the stages were changed.

.. list-table:: Third run, commit 22a9168, ``signoff sim checks/ripple.toml ripple_check --corner slow_cold,slow,fast_hot -j 3``
   :header-rows: 1

   * - corner
     - ck90, GHz
     - phase steps
     - whole windows right
     - pairs right
     - spacers right
     - carries
     - CPU minutes
   * - slow_cold
     - 3.58, 4.21
     - 14, 12
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 33.2
   * - fast_hot
     - 3.60, 4.37
     - 14, 12
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 27.5

The third run's slow corner was stopped after its first two decks at
3.58 GHz, which were right (16 whole windows, 8 pairs and 6 spacers), to free
a core for the hold decks. Every deck of slow_cold found its operating point
with KLU, since the presets fix the counters' and the toggle's state.

.. list-table:: Fourth run, commit 4e2e4c5 (the stages of 22a9168), ``signoff sim checks/ripple.toml ripple_check --corner tt,slow,fast -j 3`` on two cores
   :header-rows: 1

   * - corner
     - ck90, GHz
     - whole windows right
     - pairs right
     - spacers right
     - carries
     - CPU minutes
   * - tt
     - 3.68, 4.30
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 28.4
   * - slow
     - 3.58, 4.21
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 38.5
   * - fast
     - 3.78, 4.37
     - 28 of 28, 24 of 24
     - 14 of 14, 12 of 12
     - 10 of 10, 8 of 8
     - all four at each
     - 27.2

With the third and fourth runs, the counter as it now stands counts every
whole window, every adjacent pair and every carry right at all five corners.
The fourth run shared the machine with the whole sign-off run of 0324da7, so
its CPU minutes are of that load.

model/count_offsets.json was collected with the bench's own collect from
tt, slow and fast of the fourth run and slow_cold and fast_hot of the third,
and holds an offset of 0 at every phase of every corner. The model reads the
corners it knows (tt, slow and fast).

Hold
----

A counter holds its count while the other one counts, for one tracking
window of 16 clk cycles (256 ns), and its stages then float some nodes. The
hold decks stop ck90 high after a window of 8 periods on A, which stops both
gated clocks low, and hold it for 300 ns and for 1 us at fast devices, 1.26 V
and 105 C (ck90 from a driven clock, hand-run decks on commit 22a9168,
schematic). Counter A was preset to 0x333 and to 0xCCC and B to the other, so
that every pair of neighbouring stages is held in each of its four states
between the two decks.

.. list-table::
   :header-rows: 1

   * - hold
     - A held at 0x33B, B at 0xCDD
     - A held at 0xCD4, B at 0x345
     - CPU minutes
   * - 300 ns
     - both held
     - both held
     - 0.8, 0.9
   * - 1 us
     - both held for 600 ns, both changed at 625 ns
     - A held, B changed at 625 ns
     - 2.6, 2.3

Every tspc_hold stage held for 1 us. The first stage of each counter has no
keepers, to stay fast, and its state node floats while its gated clock is
low. With that node low (count bit 0 high) it rose past the next stage's
threshold about 620 ns into the hold, and the slow carry edge then toggled
x1 several times. A tracking window holds a counter for 256 ns, and a 300 ns
hold keeps every count. Counter A counted its 8-period windows right before
and after each hold.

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

``signoff sim signoff/overquadclock.toml vco --corner slow`` on commit
c996dc6 was stopped after 22 of its 32 band decks (bands 0 to 21), when the
hold stages were changed, so it printed no divide_all_bands figure. Its
stages had the output pull-down of tspc. In those decks no band had a divider
error: the first windows counted 4 or 5 and the second 6 or 7. Bands 22 to
31, among them bands 27 and 28, whose first windows at vctrl 0.9 V counted 0
in the whole runs, were not run with two counters, and the vco bench was not
run on commit 22a9168.
