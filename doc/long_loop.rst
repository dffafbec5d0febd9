Long loop run
=============

The long run follows the whole PLL on transistors for 100 reference cycles
(400 ns) after a phase step, and compares it with the loop model from the same
lock state. The loop bench's ten transistor cycles show only the start of the
response. At tt the loop bench's own whole-PLL deck, run for 420 ns,
undershoots to -50 ps near 170 ns, while the linear model undershoots to
about -11 ps (design review, "Review of the second cut", S18). Twenty per cent
of a 100 ps step is the whole lock window, so a comparison cycle by cycle can
pass while the model declares lock about 200 ns early ("Review of the fixes",
F7). The long run therefore compares the lock instant as well.

It runs outside CI with ``make long-loop``::

    signoff sim checks/long_loop.toml long_loop --corner tt,slow,fast -j 3 --out build/long_loop
    python3 -m plots.long_loop build/long_loop/spec/long_loop/{tt,slow,fast} --output doc/long_loop.png

Run
---

``benches/long_loop.py`` finds the loop bench's lock state at the corner
(band, lock voltage, local gain, amplitude-loop nodes and edge timing on the
whole PLL, as the loop bench finds them). It then runs the loop bench's
whole-PLL transistor deck from that state with a 100 ps phase step, and at tt
a second run with a 250 ps step, the size of the error at a relock. Each run
first finds the first feedback edge after the release in a short run of the
same deck, and moves the reference where that edge slipped by more than 20 ps
from the gain run's prediction. The loop bench runs that short deck only when
its ten cycles show a slip, because a repeat of ten cycles costs little against
a repeat of a long run. The reference edge that carries the step is placed the
step ahead of that feedback edge.

Each transistor run fails when the first feedback edge ends more than 20 ps
from its placement, when the first reference edge after the release is not
the one that carries the step, when vctrl is more than 5 mV from the preset at
that edge, or when a feedback period holds other than 32 VCO cycles.

The model takes the parameters that the loop bench gives it: the pump's
static currents at five vctrl points, the zero-charge phase, pulsed gain and
reset pulse from the pulsed deck with div16 on transistors, R1, C1 and C2 from
the impedance at vctrl with the pump, the window comparator and the wire
attached, the varactors' charge on vctrl, a tuning line through the lock
voltage with the whole PLL's local gain, and the slow part of the tuning
response (about 10 ns), the last two from the slow-tuning deck at the lock
state. It starts settled at the lock voltage with the
first error of the transistor run, less the zero-charge phase, and runs for
the same number of cycles.

The two tt runs and the parameter decks run side by side in worker processes.
Each transistor run takes about 100 CPU minutes.

Comparison
----------

Both responses are the phase error (feedback minus reference) at each
reference edge from the edge that carries the step. The bench prints these
figures for each run, named after the step (step100, step250):

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - agreement_pct
     - largest difference between the two responses over the run, cycle by
       cycle, in per cent of the step (as the loop bench's model_agreement)
   * - lock_transistors_ns, lock_model_ns
     - lock instant, the first reference edge after the last one outside
       ±20 ps, from the step
   * - lock_difference_pct
     - model's lock instant less the transistors', in per cent of the
       transistors' (negative where the model locks early)
   * - undershoot_transistors_ps, undershoot_model_ps
     - most negative phase error, or 0 where the response never crosses
   * - cpu_minutes
     - CPU of the transistor run and its first-edge run

The figure cpu_minutes with no run's name is the CPU of every deck at the
corner, the lock state's included. A response
whose last error is outside ±20 ps never locked within the run. That is
reported as such, its lock instant and the difference are not printed, and
the bench fails. The per-cycle errors are kept in the run folder as
``step100.txt`` and ``step250.txt`` (cycle, time after the step, transistor
error, model error, and vctrl on transistors and in the model at each edge).

``plots/long_loop.py`` draws both responses of each corner and step against
time, with the lock window and the lock instants, into doc/long_loop.png.

Results
-------

The first ``make long-loop`` run (commit cafea0b, schematic, 2026-12-22) made
the four transistor runs, 53 to 56 CPU minutes each on a core of its own,
and then stopped at the slow-tuning deck, which at that commit had no preset
line for the oscillator's kicked nodes (design notes). The figures below were
made from its saved transistor tables: the same commit's start was run again
at each corner and found the same lock state (band 12 at 0.4034 V at tt,
band 8 at 0.4552 V at slow, band 18 at 0.6769 V at fast), and the parameter
decks, the comparison and the model of commit 91a65f0 ran from it, with this
bench's own functions. doc/long_loop.png shows both responses.

.. list-table::
   :header-rows: 1

   * - corner
     - step (ps)
     - agreement (% of step)
     - lock, transistors (ns)
     - lock, model (ns)
     - lock difference (%)
     - undershoot, transistors (ps)
     - undershoot, model (ps)
     - CPU of the transistor run (min)
   * - tt
     - 100
     - 14.41
     - 216.0
     - 76.0
     - -64.8
     - -24.76
     - -18.26
     - 56
   * - tt
     - 250
     - 15.41
     - 312.0
     - 288.0
     - -7.7
     - -51.41
     - -46.63
     - 55
   * - slow
     - 100
     - 6.94
     - 220.0
     - 88.0
     - -60.0
     - -23.71
     - -17.37
     - 53
   * - fast
     - 100
     - 9.71
     - 220.0
     - 68.0
     - -69.1
     - -25.25
     - -19.10
     - 53

The model follows the transistors within 20 % of the step over the whole run
at every corner and for both steps, and within 10 % on the lock instant for
the 250 ps step. After a 100 ps step the transistors undershoot to -24 to
-25 ps and stay outside the 20 ps window until 216 to 220 ns, while the
model undershoots to -17 to -19 ps and declares lock 140 to 150 ns early, so
the lock instant misses the 10 % agreement at every corner. The largest
known part of the remaining difference is the pump's first pulse after the
detector's release, which the model does not carry (design notes). The item
stays open as long_loop in the pending list. Before the settled start and the
loaded C2, the same deck at tt undershot to -50 ps against the model's
-11 ps.
