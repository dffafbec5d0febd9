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
signoff/overquadclock.toml` (a clean-clone CI run of commit 0d01752 on 2026-12-21), and from later
`signoff sim` runs of single benches where a row names one. Every figure is from the
schematic (transistors and the kit's passives, with estimated wire loads); nothing is drawn
or extracted yet, and no row comes from the model, which is not built. Rows without a
figure stand in `signoff/pending` with their reasons.

The loop rows come from two runs at each corner, because the whole PLL on transistors takes
about 90 minutes a corner for a 600 ns settling run here (see doc/bench_times.rst). Both
start from the lock voltage found on the whole PLL at that corner (20 ns runs with the pump
off, until it runs within 2 MHz of 8 GHz) with a 100 ps phase step. The settling run has the
oscillator and dividers as behavioural models fitted to that lock voltage and the whole
PLL's gain, and every other block of the loop on transistors. The ten reference cycles of
the whole PLL on transistors must show 32 VCO cycles in each feedback period and a
correction of the right sign. The figure is the settling run's largest phase error over its
last 16 reference cycles.

<!-- results: written by doc/results.py from the last signoff run; do not edit by hand -->
| row | limit | figure | status | source | run |
|---|---|---|---|---|---|
| cold_start | at most 4 us | not measured | pending: the loop model and the logic are not built yet, so there is no model bench | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| relock | at most 1 us | not measured | pending: the loop model and the logic are not built yet, so there is no model bench | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| range_low | at most 7.8 GHz | 7.4202 GHz at tt (of slow, tt) | pending: met at tt (7.420 GHz) and slow (7.325 GHz) in the whole run of 0d01752; at fast the amplitude settling run stops at start-up with a time step too small (varactor stall, see the design notes), so fast has no figure yet; attempt 1 | transistors, schematic | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| range_high | at least 8.2 GHz | 8.5315 GHz at slow (of slow, tt) | pending: met at tt (8.568 GHz) and slow (8.532 GHz) in the whole run of 0d01752; at fast the amplitude settling run stops at start-up with a time step too small, so fast has no figure yet; attempt 1 | transistors, schematic | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| band_overlap | at least 20 % | 103.86 % at slow (of slow, tt) | pending: met at tt (125.7 %) and slow (103.9 %) in the whole run of 0d01752; at fast the amplitude settling run stops at start-up with a time step too small, so fast has no figure yet; attempt 1 | transistors, schematic | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| divide_all_bands | at most 0 | not measured | pending: not yet measured as the row defines it: the vco bench checks the dividers at the two extreme band points only (0 errors at tt; 1 at slow, a window count of 33 for 34.3 quadrature cycles at band 0 and 0.9 V), since all 64 pairs take about 70 CPU minutes a corner; attempt 1 | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| bandwidth_low | at least 3 MHz | not measured | pending: the loop model is not built yet, so there is no model bench | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| bandwidth_high | at most 7 MHz | not measured | pending: the loop model is not built yet, so there is no model bench | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| peaking | at most 1.5 dB | not measured | pending: the loop model is not built yet, so there is no model bench | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| jitter | at most 1.5 ps | not measured | pending: the jitter bench (impulse sensitivity and .noise) is not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| jitter_stretch | at most 1 ps | not measured | not run (stretch) | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| ref_spur | at most -42 dBc | not measured | pending: the spur bench on the detector, pump and filter is not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| ref_spur_mismatch | at most -42 dBc | not measured | pending: the spur bench on the detector, pump and filter is not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| quadrature | at most 3 deg | not measured | pending: div2q is not drawn or extracted yet, and the quad bench is not built | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| quadrature_corners | at most 3 deg | not measured | pending: the quad bench on div2q is not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| power_analog | at most 34 mW | 13.415 mW at tt (of tt) | pass | transistors, schematic | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| power_logic | at most 1 mW | not measured | pending: the logic and its OpenROAD flow are not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| amplitude_spread | at most 10 % | not measured | not run (stretch) | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| lock_tt | at most 20 ps | 5.857 ps at tt (of tt) | pass | schematic: settling run with the oscillator and dividers behavioural, fitted to the whole PLL's lock voltage and gain at the corner, the rest on transistors; ten cycles of the whole PLL on transistors | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| lock | at most 20 ps | 8.015 ps at slow (of slow, tt) | pending: met at tt (5.857 ps) and slow (8.015 ps) in the whole run of 0d01752; at fast the amplitude settling run stops at start-up with a time step too small (varactor stall, see the design notes), so fast has no figure yet; attempt 1 | schematic: settling run with the oscillator and dividers behavioural, fitted to the whole PLL's lock voltage and gain at the corner, the rest on transistors; ten cycles of the whole PLL on transistors | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| model_agreement | at most 20 % | not measured | pending: the loop model is not built yet; the loop bench writes the transistor step response that it will be compared with | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| logic_bench | at most 0 | not measured | pending: the logic and its self-checking bench are not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| logic_reset | at most 0 | not measured | pending: the logic and its reset test are not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| logic_setup_slack | at least 0 ns | not measured | pending: the logic and its OpenROAD flow are not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| logic_hold_slack | at least 0 ns | not measured | pending: the logic and its OpenROAD flow are not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
| logic_route | at most 0 | not measured | pending: the logic and its OpenROAD flow are not built yet | none | whole signoff run of commit 0d01752, clean clone, 2026-12-21 |
<!-- end of results -->

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

    make loop    # the main job: the loop bench at tt, and doc/lock_transient.png from its settling run
    make test    # the unit tests and the whole sign-off, then the pending list

`make loop` takes about 30 minutes on one core (the loop bench at tt used 27.8 CPU minutes
in the whole run of 06586be). Both commands install the Python packages in
`requirements.txt` first. `.ci/run` also installs the Debian packages it uses and then
calls `make test`.

The project needs `signoff`, the sign-off command installed on this machine, which judges
every row against the specification's limits. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
It also needs ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.

Plots: doc/tuning.png (band ranges at tt and slow, from the tuning bench), and the loop
bench's settling runs at tt and slow in the whole run, doc/lock_transient.png and
doc/lock_transient_slow.png. Both are written by plots/lock.py, and `make loop` rewrites
the tt plot from its own run. The design review, the design notes, the pump check and the bench times are in doc/.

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
