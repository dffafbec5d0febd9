# OverQuadClock

OverQuadClock is an integer-N charge-pump PLL on IHP SG13G2 (1.2 V ±5 %, sg13_lv devices,
-40 to 105 °C). It multiplies a 243.75 to 256.25 MHz reference by 32 to 7.8 to 8.2 GHz and
delivers 3.9 to 4.1 GHz quadrature clocks to the quarter-rate serializer of a 16 Gb/s
transmitter. The oscillator is a complementary LC VCO whose tail current is servoed by an
amplitude control loop (its dominant pole an RC at the tail gate, well below the PLL
bandwidth) and biased by a weak-inversion PTAT reference, with a 5-bit
switched-capacitor band bank and MOS varactors for fine tuning. A SystemVerilog
controller with a small register block sequences start-up, band search, lock detection
and standby. The C bring-up code is still to come.

```
 ref_in ─► refbuf ─┬─ ref ───────────► pfd ─ up/dn ─► cp ─► lf ─ vctrl ─┬─► vwin ─► logic
                   └─ clk (ref/4) ─► logic                               │
                                     │ band[4:0], enables, marks         ▼
 ptat ─ bias currents ─► aac ─ vtail ─────────────────────────────► vco ═ tank ═╗
                                                                                ║
   ┌────────────────────────────────────────────────────────────────────────────╝
   ▼
 div2q (CML ÷2 + 4 CML-to-CMOS) ═ I,Q CML ═► cmldrv ×2 ═► serializer clock pins
   │ ck0 ─► div16 (TSPC ÷2 ×4) ─ fb ─► pfd
   │ ck90 ─► ripple (two gated 12-bit TSPC counters) ─ count_a, count_b ─► logic
   └ ck180, ck270 ─► matched dummy loads
```

## Results

The table is written by `doc/results.py` from the last whole `signoff run
signoff/overquadclock.toml` (the clean-clone CI run of commit 4c7b9d8 on 2026-12-23). Each figure says where it comes from: the
schematic (transistors and the kit's passives, with estimated wire loads), or the loop
model, whose block parameters the model bench simulates at the same corner. div2q is the
one drawn block (layout/div2q.tcl, `make layout`). Its own configuration, signoff/div2q.toml,
checks the drawing (DRC in the kit's deck, LVS against circuits/div2q.spice, extraction) and
runs the divide_range row on the extraction; the table ends with those rows. Its extraction
does not divide yet. The dense drawing leaves about 26 fF of wiring on each latch output,
and the first cut's latch drives under 20 fF at slow (design notes, dense cells), so the benches
of signoff/overquadclock.toml still simulate div2q's schematic, and no row of that table is
from an extraction. A replica-biased latch (commit 7e18742) divides over the whole range on
the schematic, but its bias settles too late for the vco bench's band decks at slow, so the IP
keeps the first cut's latch and converters for now. Rows that are not met at every corner stand in `signoff/pending`
with their reasons, and the pending list also names the parts still to be built.

The lock rows come from two runs at each corner, because the whole PLL on transistors
takes about two hours a corner for a 600 ns settling run here (see doc/bench_times.rst).
Both start from one lock state found on the whole PLL at that corner: the band that the
search picks for 250 MHz with vctrl at vdd/2, and that band's lock voltage and local gain
from two short whole-PLL runs, with a 100 ps phase step. Every deck starts the oscillator
with a current kick from an operating point, so the nodes that settle slowly once it runs
(the amplitude loop's held nodes, the varactor taps and gates and the band switches' nodes)
are preset where a settling run of the band leaves them, less the step that the kick gives
them, and the amplitude loop's hold switch waits for its delay as it does when en rises. The settling run (400 ns) has a
phase-domain oscillator and divider fitted to that frequency and gain, whose feedback edge
leaves through div16's last TSPC stage on transistors, and every other block of the loop
on transistors. The ten reference cycles of the whole PLL on transistors must show 32 VCO
cycles in each feedback period and a correction of the right sign. The figure is the
settling run's largest phase error over its last 16 reference cycles. The bench also
fails if vctrl is more than 5 mV from the preset at the first reference edge, or if the
detector and pump settle at zero-charge phases more than 2 ps apart when fed by the
stand-in's feedback edge and by the transistor divider's. The model is run from the same
lock state and step for the model_agreement row. The model and the stand-in carry what
vctrl holds besides the filter: the pump, the window comparator and the wire (an impedance
fit at the lock voltage) and the varactors' charge, with the slow part of the tuning
response, all measured at the lock state (design notes). Over 100 reference cycles on
transistors (make long-loop, doc/long_loop.rst and doc/long_loop.png) the model agrees
within 6.9 to 15.4 % of the step, but it undershoots a 100 ps step less than the
transistors (-17 to -19 against -24 to -25 ps) and so declares lock 60 to 69 % early; that
item stays open as long_loop.

<!-- results: written by doc/results.py from the last signoff run; do not edit by hand -->
| row | limit | figure | status | source | run |
|---|---|---|---|---|---|
| cold_start | at most 4 us | 3.2389 us at slow (of fast, slow, tt) | pass | model, its block parameters from schematic decks at the corner, with the RTL in Icarus | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| relock | at most 1 us | 0.8533 us at tt (of fast, slow, tt) | pass | model, its block parameters from schematic decks at the corner, with the RTL in Icarus | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| range_low | at most 7.8 GHz | 7.5703 GHz at fast (of fast, slow, tt) | pass | transistors, schematic | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| range_high | at least 8.2 GHz | 8.443 GHz at slow (of fast, slow, tt) | pass | transistors, schematic | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| band_overlap | at least 20 % | 70.8 % at slow (of fast, slow, tt) | pass | transistors, schematic | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| divide_all_bands | at most 0 | 0 at tt (of fast, slow, tt) | pass | transistors, schematic | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| bandwidth_low | at least 3 MHz | 3.6463 MHz at slow (of fast, slow, tt) | pass | model, its block parameters from schematic decks at the corner | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| bandwidth_high | at most 7 MHz | 4.8626 MHz at tt (of fast, slow, tt) | pass | model, its block parameters from schematic decks at the corner | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| peaking | at most 1.5 dB | 1.427 dB at fast (of fast, slow, tt) | pass | model, its block parameters from schematic decks at the corner | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| jitter | at most 1.5 ps | not measured | pending: the jitter bench (impulse sensitivity and .noise) is not built yet | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| jitter_stretch | at most 1 ps | not measured | not run (stretch) | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| ref_spur | at most -42 dBc | not measured | pending: the spur bench on the detector, pump and filter is not built yet | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| ref_spur_mismatch | at most -42 dBc | not measured | pending: the spur bench on the detector, pump and filter is not built yet | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| quadrature | at most 3 deg | 11.3634 deg at tt sample 12 (of tt sample 1, tt sample 10, tt sample 11, tt sample 12, tt sample 13, tt sample 14, tt sample 15, tt sample 16, tt sample 17, tt sample 18, tt sample 19, tt sample 2, tt sample 20, tt sample 3, tt sample 4, tt sample 5, tt sample 6, tt sample 7, tt sample 8, tt sample 9) | pending: the quad bench runs on div2q's schematic, since its extraction does not divide yet (div2q_layout); with the first cut's converters, which the IP keeps, the 20 fixed-seed mismatch samples at tt gave 2.12 to 11.36 degrees, 15 above 3 (signoff sim quad --corner tt, 2026-12-23); the redesign of commit a377889 (three-stage converters) gave 1.60 to 4.23 degrees, 8 above 3, in the whole run of 356a297 but missed divide_all_bands and relock at slow there, and the replica-biased latch of 7e18742 with the first cut's converters gave 1.21 to 7.48 degrees, 12 above 3; the converters' mirror amplifiers turn their tail currents' mismatch into delay, and the kit's length mismatch does not shrink with width (design notes, the drawn quadrature divider); attempt 3 (the first cut, the keeper converter and a377889, 20 samples each) | transistors, schematic | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| quadrature_corners | at most 3 deg | 0.6786 deg at tt (of fast, slow, tt) | pass | transistors, schematic | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| power_analog | at most 34 mW | 15.376 mW at tt (of tt) | pass | transistors, schematic | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| power_logic | at most 1 mW | not measured | pending: the OpenROAD flow of the logic is not built yet | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| amplitude_spread | at most 10 % | not measured | not run (stretch) | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| lock_tt | at most 20 ps | 5.304 ps at tt (of tt) | pass | schematic: settling run with a phase-domain oscillator and divider fitted to the whole PLL's frequency and local gain at the corner, feedback through div16's last stage and the rest of the loop on transistors; ten cycles of the whole PLL on transistors | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| lock | at most 20 ps | 9.038 ps at fast (of fast, slow, tt) | pass | schematic: settling run with a phase-domain oscillator and divider fitted to the whole PLL's frequency and local gain at the corner, feedback through div16's last stage and the rest of the loop on transistors; ten cycles of the whole PLL on transistors | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| model_agreement | at most 20 % | 10.25 % at fast (of fast, slow, tt) | pass | model against ten cycles of the whole PLL on transistors (schematic) | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| logic_bench | at most 0 | 0 at tt (of tt) | pass | RTL in Icarus with the loop model on band tables written for the bench | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| logic_reset | at most 0 | 0 at tt (of tt) | pass | RTL in Icarus | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| logic_setup_slack | at least 0 ns | not measured | pending: the OpenROAD flow of the logic is not built yet | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| logic_hold_slack | at least 0 ns | not measured | pending: the OpenROAD flow of the logic is not built yet | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| logic_route | at most 0 | not measured | pending: the OpenROAD flow of the logic is not built yet | none | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| divide_range | at most 0 | 114 at fast temp=-40 (of fast temp=-40, fast temp=105, slow temp=-40, slow temp=105, tt temp=-40, tt temp=105) | pending: the extraction does not divide: on the dense drawing (div2q bench, commit d20d376) 32 and 30 errors at tt, 16 and 16 at slow and 114 and 34 at fast (-40 and 105 C); on the schematic the first cut's latch has a gain near one at slow and 9.0 to 9.5 GHz; the replica-biased latch of commit 7e18742 divided at every corner, frequency and temperature end on the schematic with 20 fF on each output, but its bias takes about 8 ns to settle and the vco bench at slow stopped on windows without a whole feedback period, so the IP keeps the first cut (design notes, replica-biased latch); attempt 3 (the first cut, a separate tail bias, the replica bias) | transistors, extracted div2q | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| div2q drc | zero errors in the kit's deck | no violation | pass | layout | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| div2q lvs | match with the schematic | 107 devices and 14 ports match | pass | layout | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| div2q area | none | 9423 um2 | recorded | extraction | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
| div2q wiring | none | 515 fF | recorded | extraction | whole signoff run of commit 4c7b9d8, clean clone, 2026-12-23 |
<!-- end of results -->

The drawn block's layout fault (tests/faults/div2q_converter_inputs_swapped.patch, q and qb
swapped at the ck90 converter's inputs) was caught by LVS in the same run.

## Controller

The controller (rtl/, top module overquadclock_ctrl) runs on clk, the reference divided
by 4. After enable it holds the bias for 12 clk cycles and the oscillator and its
amplitude loop for 20, with vctrl preset to mid-supply and the amplitude loop's bypass
closed (aac_fast). The band search then sets each band bit from the top, counts the
quadrature clock over a window of 16 clk cycles and keeps the bit if the count is above
1024; a sixth window measures the other of the last band and the next slower one, and the
count nearer 1024 wins. The bypass opens as the sixth window begins, so the step of its
opening comes before the release. A count more than the cal-fail tolerance from 1024 sets
cal fail and stops. Otherwise div16, the detector and the pump are released together on
cp_en.

The ripple counter holds two 12-bit counters, A (count_a) and B (count_b), on one window
toggle. Each rising edge of cnt_mark passes one retiming flop at the quadrature clock and
flips the toggle. A counts while the toggle is high and B while it is low, so every
quadrature period between two marks goes to exactly one counter, and cnt_clr sets the
toggle low and both counters to zero. The controller keeps a copy of the toggle and, at the
end of each clk cycle in which cnt_mark is high, reads only the counter that the mark has
just closed, because the other one is still rippling. A window's count is that reading less
the same counter's reading at its previous close, modulo 4096. A clear sets both previous
readings to zero. The first mark after a clear closes only the few periods that B counted
since the clear, so it sets B's previous reading and ends no window. A window of exactly
1024 periods reads 1024 at any phase of the reference to the oscillator.

| phase | clear | marks | window |
|---|---|---|---|
| search | at the start of each window | 1 and 17 clk cycles after the clear | 16 clk cycles on A, read at the second mark |
| tracking | once, as tracking begins | 1 clk cycle after the clear, then every 16 clk cycles | 16 clk cycles, A and B in turn, each mark closing one window and opening the next |

Near the retiming flop's decision point a mark can be taken one quadrature edge early at
random. In tracking that decision is shared by the window it closes and the one it opens,
so in a locked loop one window reads a count short and the next a count long, and the
errors of any run of consecutive windows sum to within ±1 count. Windows with marks of their own would err independently,
which the pair rule and the 16-window sum below see as a random walk (design review,
"Review of the repairs", C2).

Lock is declared after the set number of good windows. A window is good when its error
and the sum of its error and the previous one are both within the lock tolerance, and
vwin is high when it is judged. The pair rule is needed because a loop a little over one
count off reads 1025 most of the time. The errors of the last 16 windows must also sum
within ±2 counts. While locked, loss of lock is set when vwin falls, when the 16-window
sum passes ±2, or after the set number of bad windows in a row. The sum sees a steady
error under two thirds of a count, which the pair rule misses. After a loss, lock needs 16
clean windows before it is declared again.

Standby and recal act only while tracking; a request earlier aborts the search, which runs
again on release. Standby clears locked and its window counters. On release the oscillator
and the pump's bias restart at once with the bypass closed for 6 clk cycles, and div16, the
detector and the pump follow 8 clk cycles after the write. When locked was high at standby
entry and neither the band nor a recal intervened, lock is declared after the relock count
of windows, judged by the usual rules. The pump runs alone for 8 clk cycles before the
first of them opens, so the restart's phase step of one or two ck90 periods is pulled in
before any window counts. Otherwise the full rule applies.

| port | width | direction | use |
|---|---|---|---|
| clk, rst_n | 1 | in | reference / 4, asynchronous reset |
| reg_addr, reg_wdata, reg_we, reg_re | 4, 16, 1, 1 | in | register bus |
| reg_rdata | 16 | out | register bus, registered on reg_re |
| count_a, count_b | 12 each | in | ripple counters A and B, each read only at the end of a clk cycle whose mark has just closed it |
| vwin | 1 | in | vctrl window comparator, high while vctrl lies between vdd/4 and 3·vdd/4; synchronised inside |
| bias_en, vco_en, div_en, cp_en, cp_preset | 1 each | out | block enables; the pump's bias follows vco_en at the top level |
| band | 5 | out | oscillator band |
| cnt_mark, cnt_clr | 1 each | out | count window marks and counter clear |
| aac_fast | 1 | out | amplitude-loop bypass, high from the oscillator's start until the search's last window, for the first 6 of the 8 release cycles, and through a recal's search |
| locked | 1 | out | lock status |

| address | register | fields |
|---|---|---|
| 0 | CTRL | bit 0 enable, 1 standby, 2 recal (self-clearing), 3 manual band |
| 1 | BAND | bits 4:0 band code, written only with manual band set |
| 2 | STATUS | bit 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 cal done, 3 cal fail, 6:4 state |
| 3 | COUNT | count of the last window, the closed counter's reading less its previous reading modulo 4096 |
| 4 | LOCKCFG | bits 2:0 lock tolerance (1), 5:3 windows to lock (3), 8:6 windows to loss (2), 12:9 cal-fail tolerance (3), 15:13 windows to relock (2); reset 0x4699 |
| 5 | ID | 0x4F51 |

The state field reads 0 off, 1 bias, 2 oscillator, 3 search, 4 release, 5 tracking,
6 standby and 7 cal fail. The band code resets to 11111, the slowest band.

## Loop model

The loop model (model/) runs the loop edge by edge: reference and feedback edges set the
detector, whose reset pulse ends both outputs; the pump charges the filter with its
measured currents and zero-charge offset against vctrl, and with its standby leakage
when off; the filter advances in closed form between events; the oscillator's phase
integrates the measured tuning of the band, plus a slow part that follows vctrl with a time
constant of about 10 ns (the varactors' bias settling), zero unless a bench measures it. Bias start-up and the oscillator's start are a
delay and a first-order response fitted to their decks, and the opening of the amplitude
loop's bypass is a frequency step with its decay, fitted to the bypass-opening decks. Like
the ripple counter, the model holds two counters on one toggle. Every ck90 period of
the oscillator's accumulated phase goes to the counter that is open, and each mark flips the
toggle, so a window holds the ck90 periods between its two marks and consecutive windows in
tracking telescope. The window that a mark closes gets the count offset that the ripple
check measured at its gate phase (model/count_offsets.json, written by make ripple-check).
A mark that a plant decides one ck90 period early (the logic bench's dithered cases) moves
that period from the closing counter to the opening one. vwin is high while vctrl lies
between vdd/4 and 3·vdd/4. The model bench (benches/model.py) measures these at the
corner, computes bandwidth and peaking from the pulsed pump gain and the local oscillator
gain at each lock voltage, and runs the RTL in Icarus through cocotb with the model as
its analog half for cold start and relock over the reference range. The relock time is
the later of the instant after which the phase error stays within 20 ps and the rise of
locked. 
The bandwidth and peaking of each reference use C2 with every block on vctrl at that
reference's lock voltage. An impedance fit of the filter with the pump (bias on, detector
in reset), the window comparator and the wire attached gives R1, C1 and C2, and the
varactors' load is added to C2. That load is the charge that a 50 mV vctrl step delivers
to the oscillator over 10 ns, against an unstepped core from the same start
(benches/varactor_load.sp), averaged over the last ns because the two cores drift apart
in phase after the step. It follows vctrl and hardly the band, so it is measured at the
lowest and highest lock voltage and the one nearest midway, each in its own band, and
interpolated in vctrl for the other references. At tt the loads raise C2 from the filter's
0.904 pF to 1.472 to 1.504 pF over lock voltages of 0.474 to 0.668 V, of which the
varactors take 128 to 163 fF, and at slow and fast C2 is 1.557 to 1.600 pF and 1.399 to
1.418 pF (model bench at each corner, commit 90fd08f, parameters from schematic decks).
The RTL runs take one filter for every reference, that of the lock point with the most
C2, because there the loop has the least phase margin and its first cycles are slowest,
so the cold start and relock figures are not flattered. The standby drift is checked on the
filter alone, since the pump's bias is off in standby.

## Temperature drift and recalibration

The band search runs at enable and on a recal write, and the loop then follows
temperature with vctrl alone. The amplitude set point is flat within -9.0 to +5.2 % over
-40 to 105 °C (the set-point resistors are rhigh), but the oscillator still moves about
-93 to -128 MHz at a fixed band and vctrl from cold to hot, more than the fine range holds.
In the drift model on band tables of the schematic (make drift, doc/drift.rst), a part
searched at one end keeps lock over 17 to 57 °C of change, depending on process, end and
reference. The software must therefore write recal (CTRL bit 2, enable held) once the die
temperature has moved that far since the last search, while the serializer is idle,
because the clock is not valid from the write until locked rises again. It must also poll
STATUS: when the sticky loss-of-lock bit is set, the clock is invalid, and the software
clears the bit by writing 1 and writes recal. While locked is low the clock must not be
used. A drift past the fine range drops locked and sets the loss bit (logic bench case
drift_past_the_fine_range), so a drifted part never reports lock.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind:

    make loop    # the main job: the loop bench at tt, and the lock-transient and phase-error plots
    make test    # the unit tests and the whole sign-off, then the pending list

The loop bench that `make loop` runs took 42.9 minutes of wall and 25.7 CPU minutes at tt
in the whole run of 4c7b9d8, with every other bench running beside it. `make test` took
54 minutes on eight cores in the whole run of 4c7b9d8 (doc/bench_times.rst gives
each bench's share). Both commands install the Python packages in `requirements.txt` first
(numpy, scipy, matplotlib and cocotb). `.ci/run` also installs the Debian packages it uses
and then calls `make test`.

Each bench runs its independent decks (the vco bench's bands, the pump's vctrl points, the
model bench's tuning and start-up decks, the loop bench's two runs) in worker processes,
each deck in a run folder of its own with one ngspice thread. A bench's pool holds a third
of the machine's cores, rounded up, since signoff runs its three corners side by side, and
`make signoff` has signoff start every bench and corner at once. Every ngspice run of every
bench then takes one of the machine's core slots (benches/cores.py, a lock file a core under
build/cores) and waits while all are held, so the decks never outnumber the cores. A
bench's own process asks for a slot more often than its pool's workers, since its decks are
the ones that the next step waits for. A deck on KLU that finds no operating point is run
once more on the default solver with a 10 GΩ shunt on every node, and the bench's log says
so.

`.ci/run` installs make, git and, where the machine has none, Icarus Verilog, checks that
ngspice, signoff, python3, iverilog, magic and klayout are there, runs `make test` and prints
the CPU time of everything it ran. `make signoff` first draws div2q (`make layout`: Magic in
batch with the kit's device generators, then layout/extblock.py adds the resistor layers that
Magic leaves out), and then runs signoff/div2q.toml beside signoff/overquadclock.toml; each
prints its own verdict, div2q's last. The whole run must stay under 60 minutes of wall on eight cores and 180
CPU minutes. Under signoff's -j every bench shares the cores with every other, so a
bench's wall in the whole run is far longer than alone, and each bench's limit in
signoff/overquadclock.toml holds at least twice its wall in the whole run. In the whole sign-off run of commit 4c7b9d8 (.ci/run on a clean clone with an empty HOME, 2026-12-23) it took 53.7 minutes of wall and 381.0 CPU minutes on eight cores, SIGNOFF OPEN for both configurations with every failing row pending; the CPU time misses the budget and stands in the pending list as cpu_budget. The
table gives each bench's wall and the CPU of its decks as the bench counts them, leaving
out its Python; doc/bench_times.rst gives each corner beside the run before.

<!-- bench times: written by doc/bench_times.py from the run folders; do not edit by hand -->
| bench | corners | wall, minutes | CPU of its decks, minutes | limit, minutes |
|---|---|---|---|---|
| vco | tt, slow, fast | 45.4 to 46.3 | 43.1 to 46.4 | 120 |
| loop | tt, slow, fast | 32.5 to 42.9 | 23.9 to 25.7 | 120 |
| model | tt, slow, fast | 29.3 to 42.2 | 16.2 to 17.4 | 120 |
| power | tt | 8.3 | not counted | 120 |
| logic | once | 1.9 | not counted | none |
| quad | 23 runs | 3.5 to 6.9 a run | not counted | 15 |
| div2q | 6 runs | 14.9 to 21.1 a run | not counted | 50 |
<!-- end of bench times -->

The project needs `signoff`, the sign-off command installed on this machine, which judges
every row against the specification's limits. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
It also needs ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`, and
Yosys with read_slang for `make rtl`.

Plots from the whole run: doc/tuning.png (band ranges at tt, slow and fast, from the vco
bench, by plots/tuning.py), doc/lock_transient.png and doc/lock_transient_slow.png (the
settling runs at tt and slow, by plots/lock.py) and doc/phase_error.png (the phase error
of both loop runs at tt against reference cycles, by plots/phase_error.py), and
doc/long_loop.png (make long-loop's transistor runs against the model, by plots/long_loop.py), and
doc/div2q_layout.png (the drawn div2q, by plots/layout.py from the GDS of `make layout`, through
`make layout-picture`). `make loop`
rewrites the last two from its own run. The design review, the design notes, the bench
times and the records of the runs outside CI (pump check, window comparator check, ripple
check, release run, search cold start, settle check, long loop run, drift) are in doc/. Outside CI, `make crossings` runs the
vco bench at the corner crossings, `make pump-check` the pump at its corners and crossing,
`make vwin-check` the window comparator at its corners, `make ripple-check` the ripple
counter at five corners against adjacent whole-period windows of both counters at every phase
of ck90 in 20 ps steps, with counts that carry through every bit, `make
release-run` a standby release of the detector, pump and filter on transistors, `make
cold-start-search` a transistor cold start from band 31 through the whole search, `make
tail-noise` the tail path's frequency noise and jitter through the model bench's loop,
`make settle-check` the core's frequency drift from the loop bench's start state (doc
settle check), `make long-loop` the whole PLL on transistors over 100 reference cycles
against the model (about 55 CPU minutes a run, four runs), `make drift` the band tables at
both temperature ends and the model's drift (doc drift), and `make rtl` lints and
synthesises the controller. The pump has six units a side (184 µA at tt) with Icp·R1 of
3.7 V, and the filter is R1 20.2 kΩ, C1 20.4 pF and C2 0.9 pF, to which the pump, the
window comparator and the wire add about 0.44 pF at vctrl and the varactors about 0.13 to
0.16 pF.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top level overquadclock.spice |
| behavioural/ | the phase-domain oscillator and divider of the loop bench's settling run |
| benches/ | the benches that signoff runs (loop, power, vco, model, logic, pump, vwin, quad, and div2q of the drawn block) and their decks, and the scripts of the runs outside CI |
| rtl/ | the controller in SystemVerilog, one module a file |
| cosim/ | the cocotb harness that closes the controller's loops around the model, its cases and the reset test |
| model/ | the edge-by-edge loop model, the linear loop, the lock instant and the counter's measured count offsets |
| crossings/ | the configuration of the corner crossings, run outside CI by `make crossings` |
| checks/ | the configurations of the ripple check, the release run and the search cold start, run outside CI |
| measure/ | edge, frequency, phase-error, power, quadrature-phase and divide-count measurements used by the benches |
| tests/ | unit tests of the measurements and the model; tests/cases holds the inputs the project wrote (the logic bench's tables are written by cosim/tables.py), tests/faults the planted faults and the configuration that the pump fault's command runs |
| layout/ | div2q's layout, drawn by a Magic Tcl script from the kit's device generators, and the script that adds the resistor layers Magic leaves out |
| signoff/ | the two configurations, the locked limits (a copy, never edited here) and the pending list |
| doc/ | design review, design notes, records of runs, plots |
