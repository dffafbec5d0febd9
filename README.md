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

Every figure below comes from the last whole `signoff run signoff/overquadclock.toml`,
simulated on the schematic transistors (no block is drawn yet). Rows of the model, the
logic and the flow have no figure yet; they stand in `signoff/pending` with their reasons.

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
