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
from the gain run's prediction, as the loop bench does. The reference edge
that carries the step is placed the step ahead of that feedback edge.

Each transistor run fails when the first feedback edge ends more than 20 ps
from its placement, when the first reference edge after the release is not
the one that carries the step, when vctrl is more than 5 mV from the preset at
that edge, or when a feedback period holds other than 32 VCO cycles.

The model takes the parameters that the loop bench gives it: the pump's
static currents at five vctrl points, the zero-charge phase, pulsed gain and
reset pulse from the pulsed deck with div16 on transistors, the filter's R1,
C1 and C2 from its impedance, and a tuning line through the lock voltage with
the whole PLL's local gain. It starts settled at the lock voltage with the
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

No 100-cycle run has been made yet. With LONG_LOOP_CYCLES set to a count from
2 to 100, the bench runs that many cycles for a smoke test of its path, and
its figures are no record. A smoke test of 4 cycles at tt (``LONG_LOOP_CYCLES=4
signoff sim checks/long_loop.toml long_loop --corner tt``, schematic, the
bench of commit 7005ad7 but for the wording of one failure message) went
through every step and failed as it must, since neither
response locks in 4 cycles. It took 16.6 CPU minutes on one core. The table takes the figures of the first
``make long-loop`` run, schematic, with the commit it ran on.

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
     - CPU (min)
   * - tt
     - 100
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - tt
     - 250
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - slow
     - 100
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - fast
     - 100
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
