# OverQuadClock

OverQuadClock is an integer-N charge-pump PLL on IHP SG13G2 (1.2 V ±5 %, sg13_lv devices,
-40 to 105 °C). It multiplies a 243.75 to 256.25 MHz reference by 32 to 7.8 to 8.2 GHz and
delivers 3.9 to 4.1 GHz quadrature clocks to the quarter-rate serializer of a 16 Gb/s
transmitter. The oscillator is a complementary LC VCO whose tail current is servoed by an
amplitude control loop and biased by a weak-inversion PTAT reference, with a 5-bit
switched-capacitor band bank and MOS varactors for fine tuning. A register block and C
bring-up code complete the IP; both are still to come.

```
 ref_in ─► refbuf ─┬─ ref ───────────► pfd ─ up/dn ─► cp ─► lf ─ vctrl ─┐
                   └─ clk (ref/4) ─► logic                               │
                                     │ band[4:0], enables, window        ▼
 ptat ─ bias currents ─► aac ─ vtail ─────────────────────────────► vco ═ tank ═╗
                                                                                ║
   ┌────────────────────────────────────────────────────────────────────────────╝
   ▼
 div2q (CML ÷2 + 4 CML-to-CMOS) ═ I,Q CML ═► cmldrv ×2 ═► serializer clock pins
   │ ck0 ─► div16 (TSPC ÷2 ×4) ─ fb ─► pfd
   │ ck90 ─► ripple (gated 12-bit TSPC counter) ─ count[11:0] ─► logic
   └ ck180, ck270 ─► matched dummy loads
```

## Results

The table is written by `doc/results.py` from the last whole `signoff run
signoff/overquadclock.toml` (a clean-clone CI run on 2026-12-20), and from later
`signoff sim` runs of single benches where a row names one. Every figure is from the
schematic (transistors and the kit's passives, with estimated wire loads); nothing is drawn
or extracted yet, and no row comes from the model, which is not built. Rows without a
figure stand in `signoff/pending` with their reasons.

The loop rows come from two runs at each corner, because the whole PLL on transistors takes
more than two hours a corner for a 600 ns settling run here (see doc/bench_times.rst): a
settling run with the oscillator and dividers as behavioural models fitted to the corner's
own short decks and every other block of the loop on transistors, and ten reference cycles
of the whole PLL on transistors from the same preset state and 100 ps phase step, which must
show 32 VCO cycles in each feedback period and a first correction of the right sign. The
figure is the settling run's largest phase error over its last 16 reference cycles.

<!-- results: written by doc/results.py from the last signoff run; do not edit by hand -->
<!-- end of results -->

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

    make loop    # the main job: the closed loop on transistors at tt, and doc/lock_transient.png
    make test    # the unit tests and the whole sign-off, then the pending list

Both install the Python packages in `requirements.txt` first. `.ci/run` also installs the
Debian packages it uses and then calls `make test`.

The project needs `signoff`, the sign-off command installed on this machine, which judges
every row against the specification's limits. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
It also needs ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.

Plots: doc/tuning.png (band ranges at tt and slow), doc/lock_transient.png (the settling
run at tt) and doc/lock_transient_slow.png (at slow). The design review, the design notes,
the pump check and the bench times are in doc/.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top level overquadclock.spice |
| behavioural/ | ngspice models of the oscillator and dividers, used while the loop was brought up; never in a row's netlist |
| benches/ | the loop, power and vco benches that signoff runs, the tuning-curve and pump-check scripts |
| measure/ | edge, frequency, phase-error and power measurements used by the benches |
| tests/ | unit tests of the measurements; tests/cases holds the inputs the project wrote |
| signoff/ | the configuration, the locked limits (a copy, never edited here) and the pending list |
| doc/ | design review, design notes, records of runs, plots |
