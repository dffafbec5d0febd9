Settle check
============

The loop and power benches start every whole-PLL and core deck from an
operating point with the oscillator enabled, and a 200 ps current pulse
across the tank starts the oscillation. The operating point has no
oscillation, so the nodes that settle slowly with the oscillation running
must be preset (.ic) where the running oscillator leaves them, or the deck
drifts while it is measured. The start state that ``steps.start`` finds
presets three groups of nodes.

.. list-table::
   :header-rows: 1

   * - nodes
     - preset
   * - xaac.filt, xaac.ref, xaac.refgate, xaac.rect, xaac.mid, vtail
     - the amplitude loop's nodes at the end of an 80 ns core deck of the
       chosen band with the bypass closed, at the first whole-PLL run's
       vctrl (near the lock voltage)
   * - xvco.vmid, xvco.vlow, the four varactor gates on them, and the ten
       band switch nodes xvco.xbank.sp0 to sn4
     - where each heads at the end of that deck, less the step that the
       kick gives it there
   * - xaac.late
     - 0 V, so the hold delay runs from the start as it does when en rises

The tank's common mode rises about 50 mV as the oscillation starts, and the
coupling capacitors carry that step onto the varactor gates, their bias taps
and the band switches' nodes, which sit behind 5 to 116 kOhm and relax with
about 18 ns. Each of these nodes is therefore preset below where it heads by
the step it takes at the kick. The step is the node's average over 1.5 to
3.5 ns less its operating-point value in the settling deck, scaled for the
node's relaxation before and after the kick. Where the node heads and its
time constant come from three 2 ns averages 10 ns apart at the end of that
deck, and a node that relaxes within 5 ns takes the step alone. The
varactor gates take their tap's preset. The taps touch only the kit's
resistors, and a .ic finds no diagonal element there under KLU, so a core
deck that presets them carries the 10 Gohm shunt on every node that the
whole-PLL decks already carry.

A deck that starts with en high has late at vdd from its operating point,
so the hold switch is closed while the rectifier has no oscillation yet and
filt shares charge with it. With late preset to 0 the hold switch stays open
for the IP's own hold delay (late crosses the inverter threshold after about
20 ns at tt), as it does in the IP.

The band search's decks keep the amplitude loop's nodes alone, from band 16,
so the band choice is made as before. The vco bench's presets
(``steps.settled_preset``) and the model bench's held nodes
(``short_held``) take only the amplitude loop's held nodes, and their decks
are unchanged.

Check
-----

``make settle-check`` runs ``signoff sim checks/settle.toml settle_check``
at tt, slow and fast. ``benches/settle_check.py`` finds the loop bench's
start state at the corner (``steps.start``), fills it into the plain
ngspice deck ``benches/settle_check.sp`` (the corner's includes and the
.param lines of the lock voltage, the band bits and every preset node) and
runs it. The deck is the core (bias, amplitude loop, oscillator and div2q
loaded as in the IP) with the bypass open (fast low), vctrl held at the lock
voltage and the loop bench's presets, for 210 ns with trap at 2.5 ps. The
script reads the tank's rising zero crossings, takes the mean frequency over
each 10 ns window from 6 to 206 ns, and fails when the highest and lowest of
these differ by more than 0.5 MHz. The check also fails when the deck's
preset nodes and the start state's nodes differ.

Results
-------

The figures below are from the schematic, run one corner at a time with
``signoff sim checks/settle.toml settle_check --corner NAME`` on one core
each. CPU is the check's own count of its decks (the start state and the
check deck).

.. list-table::
   :header-rows: 1

   * - corner
     - commit
     - band
     - lock voltage
     - frequency over 6 to 206 ns
     - drift
     - CPU
   * - tt
     - 6496777
     - 12
     - 0.4180 V
     - 8.00019 rising to 8.00118, then 8.00088 GHz
     - 0.996 MHz, fails
     - 11.0 min
   * - tt
     - b325067
     - 12
     - 0.4145 V
     - 8.00014 rising to 8.00063, then 8.00035 GHz
     - 0.491 MHz, passes
     - 11.9 min
   * - slow
     - b325067
     - 7
     - none
     - not run, steps.start stopped
     - fails
     - not counted
   * - fast
     - b325067
     - 18
     - 0.6947 V
     - 8.00017 rising to 8.00085, then 8.00043 GHz
     - 0.679 MHz, fails
     - 12.3 min

Commit 6496777 preset the taps and gates by the step alone; b325067 scales
the step for the relaxation and gives the gates their tap's preset. Before
either, the same core deck with div2q at tt (band 12, vctrl held at
0.4263 V, the presets of the cheap part of ``steps.start``, run by hand
outside the check, 220 ns) drifted 4.62 MHz: 7.9982 GHz over 6 to 16 ns,
8.0028 GHz at 90 ns and 8.0025 GHz at 200 ns. The check was not run at
slow or fast before the change.

At slow ``steps.start`` stops: band 7 reads 8.019 GHz at 0.57 V in the band
search's 6 ns decks, which still start the oscillator's slow nodes at their
operating point and measure while the kick's step relaxes, but the whole PLL
with the settled presets runs at 8.0248 GHz at 0.434 V and 8.0038 GHz at
0.300 V, so its lock voltage (0.273 V) lies below the range. The search
decks now take the kicked presets for every band they probe (commit f24be95,
design notes, "Search decks biased by the kick"), and with them the loop bench
at slow found band 8 and a lock voltage of 0.4571 V in the whole run of
ae3b007. The check itself has not been run again at any corner since. At tt
and fast the remaining drift is a rise of 0.5 to 0.7 MHz over the first
40 ns, where the band's settling deck ran at the first run's vctrl (0.51 V
at tt, 0.72 V at fast) rather than at the lock voltage, and a fall of 0.3
to 0.4 MHz over the next 160 ns, while filt less ref falls by about 1 mV
(8.5 to 7.8 mV at tt, 10.5 to 9.4 mV at fast) as the amplitude loop's held
nodes settle with the bypass open.

The deck opens in ngspice with the kit's .spiceinit and runs at tt with the
state written into its .param lines.
