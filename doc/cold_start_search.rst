Cold start through the band search
==================================

The long cold start checks the search on transistors from power-up to the
bypass opening. It runs the oscillator core (PTAT bias, amplitude loop,
oscillator, and div2q's clock inputs as load) in one deck with the loop's
capacitors empty, enables it in band 31, waits the 20 clk cycles of the
oscillator state and then steps the band pins through the six windows of the
search for a 250 MHz reference (clk 62.5 MHz). fast rises with enable and falls
at the sixth window's clear, as aac_fast does. vctrl is held at vdd/2, as
cp_preset holds it. It is run with ``make cold-start-search``, outside CI.

The deck cannot follow its own counts, so the band pins take the path that the
search takes over the model bench's band tables at the same corner, and every
window's count from the deck is checked against the decision of that path. A
count is the number of quadrature-clock periods between the window's two marks
(1 and 17 clk after the clear), taken as half the tank cycles, counted in
fractions between rising edges and rounded down. The ripple counter itself is
not in the deck.

Result at tt
------------

Schematic run at tt on the band tables of a model bench run at tt (signoff sim
checks/cold_search.toml cold_search --corner tt). Every decision agrees with the
path.

.. list-table::
   :header-rows: 1

   * - window
     - band
     - periods
     - count
     - frequency (GHz)
     - decision
   * - 1
     - 16
     - 1009.39
     - 1009
     - 7.88588
     - bit dropped
   * - 2
     - 8
     - 1048.92
     - 1048
     - 8.19472
     - bit kept
   * - 3
     - 12
     - 1028.90
     - 1028
     - 8.03826
     - bit kept
   * - 4
     - 14
     - 1019.30
     - 1019
     - 7.96329
     - bit dropped
   * - 5
     - 13
     - 1024.10
     - 1024
     - 8.00076
     - bit dropped
   * - 6
     - 12
     - 1028.86
     - 1028
     - 8.03801
     -

The fifth window's count of 1024 is nearer the target than the sixth window's
1028, so the search chooses band 13. The model's tables at tt put the six
counts at 1007, 1044, 1025, 1016, 1021 and 1025 and choose band 12. The deck
runs 12 to 32 MHz (1.5 to 4 counts) faster than the tables in every band, and
the same offset (39 to 43 MHz in bands 6 and 7) appears between the tables and
the model bench's opening decks, which also carry div2q's inputs as 15 fF a
side. The offset is most likely that load model rather than the search, and the
counts above read high by that much against the IP, whose div2q is on
transistors. A run with div2q on transistors would take about twice the CPU
and has not been made.

fast falls 1760 ns after enable and the bypass opens 29.1 ns later, with vtail
at 0.4847 V, which it keeps to the end of the run. Over the sixth window band 12
runs at 8.03801 GHz with the bypass open, 0.25 MHz under its 8.03826 GHz in the
third window with the bypass closed. The deck took about 35 CPU minutes.
