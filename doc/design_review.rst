Design review
=============

The plan was read against the specification before any circuit existed, by
readers who had no part in it, and each fault below was shown with a worked
case. The plan was then fixed. A second reading of the plan added the cases
D1 to D4. Figures in the failing cases are hand estimates from the plan, not
simulations. The simulated drift behind D1 and the full-window runs behind D4
are schematic block runs, given in the design notes. The last column names
the test or run that covers each finding, and says plainly where that test is
not built yet. A review of the first loop on transistors added S1 to S11
(second table), and a review of the second cut with a reading of its fixes
added S12 to S18 and F1 to F7 (third table). A review of the count window
and controller repairs added C1 to C3 (fourth table).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The search kept a band bit whenever the count was above 1024, so it
       always finished one band above the target, up to a step plus one
       count high (47 MHz at tt, 54 MHz at slow). With vctrl held at
       mid-supply the loop then had to travel 0.3 to 0.6 V, past the rail at
       the lowest Kvco, and the last window still accepted the band.
     - serious
     - A sixth window measures whichever of bands c and c+1 was not measured,
       and the count nearer 1024 wins, leaving at most half a step plus one
       count. Cal fail is set beyond 3 counts. Kvco is raised to 140 MHz/V
       so that the fine range covers 31 MHz on each side of 0.6 V at slow.
     - band_overlap row (vco bench). The loop and power benches pick their
       band by the same rule. Logic bench cases with the target 0.1 count
       either side of three band boundaries; the model bench's cold start
       over the reference range at every corner.
   * - R2
     - The first filter (15 kOhm, 11 pF, 0.9 pF) peaks 1.8 dB at tt and 2.3 dB
       at the low-gain end, against the 1.5 dB limit. Peaking follows the
       ratio of crossover to the zero, not the phase margin.
     - serious
     - R1 13 kOhm, C1 24 pF, C2 0.9 pF with Icp 400 uA: zero 0.51 MHz,
       bandwidth 5.0 MHz, peaking under 1.2 dB over the Kvco spread.
       Acquisition slows to about 1.1 us, carried by the cold-start budget.
       The second cut lowered the loop gain (6 pump units, 184 uA at tt, R1
       20.2 kOhm, C1 20.4 pF, Icp·R1 3.7 V), because the varactor's local
       gain runs higher than planned.
     - bandwidth_low, bandwidth_high and peaking rows (model bench) and the
       unit test of the peaking measurement.
   * - R3
     - A pump current taken from the PTAT core makes Icp·R1 follow absolute
       temperature (0.78 to 1.26 of its 27 °C value). With Kvco ±30 % the loop
       gain spreads 3:1 where 3 to 7 MHz admits 2.33:1.
     - serious
     - The pump current is a fixed fraction of vdd across an rppd resistor of
       R1's type, through a V-I stage, so Icp·R1 holds within ±5 %. PTAT
       current stays on the oscillator tail, the amplitude loop and the CML
       tails.
     - The pump check (make pump-check) prints Icp·R1 at -40, 27 and 105 °C
       at each process; results in the pump check record. The model bench's
       bandwidth rows at every corner.
   * - R4
     - Enabling the pump together with the oscillator on standby release let
       the detector hold UP with no feedback edges, moving C1 by about 0.3 V
       before the oscillator settled, so relock became a full acquisition.
     - serious
     - Standby opens the tail and freezes the amplitude loop's held node. On
       release the oscillator and div2q restart with the detector in reset,
       and after 8 clk cycles div16, the detector and the pump are released
       on one reference edge.
     - The aac holds its filter node with en low. The logic bench's case
       enable_order checks cp_en 8 clk cycles after vco_en and div_en; the
       model bench's relock row at every corner. The transistor
       standby-release run is not built yet.
   * - R5
     - Standby written during the search froze a half-searched band, up to
       270 MHz off, with neither cal done nor cal fail set.
     - serious
     - Standby and recal act only while tracking. A request during start-up
       or search aborts it, and the whole search runs again on release.
     - Logic bench cases standby_in_bias, standby_in_oscillator,
       standby_in_window_1 to 6, standby_while_settling and
       recal_in_standby; each searches again and locks.
   * - R6
     - div2q and the first TSPC stages sized for 4.1 GHz drop edges in
       band 0, which reaches about 9 GHz where slow devices meet best-case
       passives. The count reads low and the search runs the wrong way.
     - serious
     - div2q is sized to 9.5 GHz and the first stages of div16 and ripple
       and the count gate to 4.75 GHz at slow devices. The band code resets
       to 11111, the slowest band.
     - divide_all_bands row (vco bench). The crossing of slow devices with
       best-case passives (make crossings, slow_bcs, range figures only) and
       the logic bench cases counter_limit_above_search and
       counter_limit_in_search.
   * - R7
     - The range, overlap and divider rows need 64 band points a corner; with
       the amplitude loop settling in each, the vco bench alone would take
       over an hour a corner, and the loop deck 16 to 24 minutes.
     - serious
     - Each band point is a short deck whose amplitude-loop node is preset by
       .ic from one settled run. Every bench has a CPU budget.
     - The whole signoff run in CI; each bench's time is read from its log
       and recorded in the bench timing table.
   * - R8
     - With C1 at 24 pF a loop bench started at mid-supply settles too slowly
       from the frequency error to show lock in 600 ns.
     - minor
     - The loop bench precharges C1 and C2 to the lock voltage that it
       measures itself for the chosen band at that corner.
     - lock_tt and lock rows (loop bench).
   * - R9
     - A lock tolerance of ±2 counts accepts a loop stuck at a rail within
       about 15 MHz of the target.
     - minor
     - Lock needs three windows within ±1 count, loss two outside. The
       fine-range margin of R1 keeps the loop off the rails.
     - Logic bench case stuck_10mhz. The planned rule alone failed it
       (see the design notes), so the lock detector also needs two
       consecutive windows to sum within the tolerance.
   * - D1
     - At slow and 1.14 V the search leaves up to half a step plus one count
       (31 MHz) at vctrl 0.6 V. A PLL enabled at -40 °C and warmed to 105 °C
       while tracking drifts by about 0.5 % (40 MHz), which can run vctrl to
       a rail with the band held. Every sign-off corner searches and runs at
       one temperature, so no row sees it.
     - serious
     - The fine range must cover the drift as well as the search residue.
       Kvco and Icp·R1 follow from the measured drift, and a model run
       searches at each temperature end and must hold lock at the other.
     - model/drift.py searches on one set of band tables and tracks through
       a drift to the other, with unit tests on made-up tables. No bench
       measures the band tables at both temperature ends yet, so it stays
       listed as drift_hold in the pending list.
   * - D2
     - Release of div16 and the detector has no defined edge. A div16
       cleared to zero gives its first feedback edge after 8 clocks, 2 ns
       early, and the pump pulls vctrl down for 2 ns (0.9 V on 0.9 pF).
     - serious
     - Both releases are retimed on ref in a circuit; the detector ignores an
       edge that arrives while en is low, and div16 gives its first rising fb
       edge on the 16th clock after release.
     - div16 and pfd are built to that rule (first fb edge on the 16th clk
       edge; an edge during en low is ignored). The retiming circuit is not
       built yet; listed as release_retiming. The detector's en is wired to
       div16's reset (fb_rstn), so both leave reset together. The loop
       benches release them 1 ns into the run and give the first reference
       edge 100 ps before the first feedback edge, as the retimed release
       will.
   * - D3
     - Standby freezes the lock detector with locked high, so software that
       polls locked after leaving standby reads 1 before the oscillator has
       restarted.
     - serious
     - Entering standby clears locked and its window counters without
       setting the sticky loss bit; lock needs three new good windows after
       release, and the C test checks that locked is low in standby.
     - The logic clears locked and its window counters in standby (logic
       bench cases relock and standby_while_settling). The C test is not
       built yet; listed as locked_in_standby.
   * - D4
     - TSPC stages keep state on floating nodes. The upper ripple stages see
       no clock edge for 128 to 260 ns in a window, and leakage at fast
       devices and 105 °C can flip a bit before the count is read.
     - serious
     - The slower ripple stages use a TSPC cell with weak keepers
       (tspc_hold); the first stage stays a plain TSPC cell for speed.
     - One full 64-cycle window with the read afterwards, at fast devices and
       105 °C and at slow, run outside CI on the ripple counter; see the
       design notes.

Review of the first loop
------------------------

The first cut with every block on transistors was read against the
specification by one reading of the netlists, benches and notes, with short
scratch simulations where a number decided a fault. Figures in the failing
cases are from those runs. The last column names what covers each finding now
and gives its state; figures there name their run in the design notes or the
README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The dump buffer sourced or sank only its 10 uA tails, so dump sat 20
       to 50 mV off vctrl and the loop settled at -28 to +54 ps at slow over
       the lock voltages the search leaves.
     - serious
     - Dump buffer with 50 uA tails driving dump through mirrors, cascoded
       up source, switches at the sources with full gate drive, detector
       re-trimmed. Budget: zero-charge phase within ±5 ps over vctrl 0.3 to
       0.9 V at every corner.
     - Pump bench (pulsed detector and pump at vctrl 0.3 to 0.9 V in 0.15 V
       steps), run at every corner by make pump-check outside CI; the model
       bench runs the same deck at every corner in CI and takes the offset
       against vctrl from it, and stops if it leaves ±5 ps. With followers
       from vctrl on the cascode gates the offset is -3.7 to +4.5 ps at tt,
       slow and fast (pump bench at commit dc092e3, doc pump check).
   * - S2
     - In standby the down switch leaked 62 to 118 nA from vctrl at fast
       devices, 105 °C and 1.14 V, 84 mV in 20 us.
     - serious
     - In standby the cascode gates go to the rails and their sources are
       held near mid-supply, so both devices on vctrl see negative
       gate-source voltage.
     - Pump bench standby leakage at every corner and at the crossing, from
       make pump-check (-0.29, 2.40 and -0.56 nA worst at tt, slow and fast,
       and 3.14 nA at 0.3 V at the crossing, 2.7 to 3.3 mV in 20 us, at
       commit dc092e3). The crossing was met once the varactor gates were
       held near 0.62 vdd in standby (design notes). The model bench stops
       if the corner's drift passes 5 mV, and its relock uses that leakage.
   * - S3
     - The lock figure came from a stand-in whose ideal feedback ramp moved
       the zero-charge phase by 25 ps, and the whole PLL's ten cycles started
       8.2 MHz off lock, so the two runs responded at different rates.
     - serious
     - Both runs start from one lock state found on the whole PLL; the
       settling run is a phase-domain oscillator and divider ending in
       div16's last TSPC stage; vctrl within 5 mV of the preset at the first
       reference edge.
     - Loop bench checks (preset within 5 mV in both runs, zero-charge
       phases of the stand-in's and the transistor divider's edges within
       2 ps) and the model_agreement row, at every corner.
   * - S4
     - Bandwidth follows the local gain at the lock voltage, which spanned 87
       to 192 MHz/V, putting the bandwidth at 2.86 to 7.8 MHz.
     - serious
     - A flatter varactor (three segments), local gains ±25 mV about each
       lock voltage and the pulsed pump gain in the model.
     - vco bench figures kvco_min_mhz_v and kvco_max_mhz_v; the model bench's
       bandwidth and peaking rows. The gain still follows the tank
       capacitance across the bands (177 to 239 MHz/V in band 0 at fast);
       listed as kvco_window. The loop gain is lowered instead (six pump
       units, R1 20.2 kOhm), and the bandwidth and peaking rows are met at
       every corner.
   * - S5
     - The planned benches came to about 6.4 CPU hours, over three hours on
       two cores against CI's 120-minute stop.
     - serious
     - Current-kick starts with preset held nodes, a phase-domain settling
       run, the power bench without search or alignment, KLU in whole-PLL
       transients, and a CPU budget for each bench.
     - .ci/run prints the CPU time of the whole run and the bench times
       record gives each bench's wall and CPU time. Each bench runs its
       independent decks in worker processes and signoff starts every bench
       and corner at once, so the whole run of 5da261a took 29.1 minutes of
       wall on eight cores, under the 60 allowed. It took 209.8 CPU minutes,
       the vco bench 34 to 40 a corner against 13; listed as cpu_budget.
   * - S6
     - The tank's capacitance was largely the cross-coupled pairs' own, so
       the frequency followed device process, amplitude and temperature, and
       at the crossings the shifts added.
     - serious
     - Smaller pairs and more fixed MIM; the range rows must hold at the
       crossings.
     - make crossings (the vco bench's range and overlap at four crossings,
       outside CI, last run on commit dc092e3): held at fast and hot, slow
       with low passives and fast with high passives. At slow and cold the
       amplitude loop settles, but the band 31 preset misses by 14.66 MHz,
       so that crossing gives no figures (listed as crossing_slow_cold).
   * - S7
     - The frequency moves -1.9 to -4.25 GHz per volt of vtail, and the error
       amplifier's wideband noise on vtail integrates to 3 to 7 ps above
       5 MHz against the 1.5 ps row.
     - serious
     - An RC at the tail gate as the amplitude loop's dominant pole, less
       amplifier noise and gain to vtail, and less of the tank in the pairs
       (S6).
     - The pairs' share is cut (-0.39 MHz/mV at tt, from -1.11). The
       tail-gate filter (1.3 MOhm and 4 pF, shorted by a one-shot for about
       0.45 us after enable) is in the product; the tail-path estimate
       (make tail-noise through the built loop, S16) is 0.309 ps at tt and
       0.186 ps at slow from 10 kHz to 100 MHz, 0.029 and 0.021 ps above
       5 MHz, against the 0.5 ps target. The model bench checks the
       frequency step when the filter's switch opens against the search's
       half count and the lock's 20 ps. The jitter bench is not built yet.
   * - S8
     - An unbalanced .ic start stalled the varactor at fast, so fast had no
       range, overlap, divider or lock figure.
     - minor
     - A short current kick across the tank in every bench.
     - Range, overlap, divider and lock rows at fast (vco and loop benches).
   * - S9
     - divide_all_bands was measured at two of its 64 pairs.
     - minor
     - All 64 pairs, in decks that share the dividers' start-up.
     - vco bench, one deck a band stepping vctrl from 0.9 to 0.3 V. In the
       whole runs of 52f7c86 and 5586bf4 (schematic), with the count window
       on one wire (S12), tt and
       fast have no error and slow has 2, the first windows of bands 27 and
       28 reading 0 for 4.4 cycles, against 3, 32 and 0 in the run of
       5da261a. The earlier slow errors came from the divide check reading
       counts while they rippled and opening its first window before ck90
       ran steadily. Listed as divide_all_bands.
   * - S10
     - The bench searched at vctrl 0.6 V while the IP presets vdd/2.
     - minor
     - Search at vdd/2; the pump record says what its columns are.
     - Loop and model benches search at vdd/2; the pump check record labels
       the up/down column as the worst over vctrl.
   * - S11
     - The CML-to-CMOS converters' delay mismatch gave up to 11.5° of
       quadrature error in six samples, and they were slow to settle at slow
       and cold.
     - serious
     - Converters redesigned for matching before the layout: 1° sigma, duty
       45 to 55 %, settled within 20 ns at both temperature ends.
     - Converters of three stages (mirror amplifier, one self-biased
       inverter, output inverter) and a bias charged through a tenfold copy
       (commit a377889) gave 1.60 to 4.23° over the 20 quad samples at tt
       in the whole run of 356a297, 8 above 3°, but missed divide_all_bands
       and relock at slow there, so the IP keeps the first cut's converters
       (design notes, the drawn quadrature divider). The quadrature row
       stays pending (attempt 3). The drawn div2q passes DRC and LVS in
       signoff/div2q.toml, but its extraction does not divide (divide_range
       and div2q_layout, pending, attempt 3 each), so the quad bench runs on
       the schematic.

Review of the second cut
------------------------

The second cut was read again with its netlists, RTL, model and benches, with
short checks where a number decided a fault (S12 to S18), and the fixes
proposed were read once more (F1 to F7). Figures in the failing cases are
from those checks.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S12
     - In lock every count window is exactly 1024 ck90 periods with both
       gate edges at one fixed phase to the counter's clock. The gate's
       retiming flop took a rising gate up to 15 ps after clkd but missed a
       falling gate up to 44 ps before it, so with windows of exactly 10.00
       periods 8 of 24 phases counted 11 at tt and 4 at fast, and 14 of 24
       counted 9 at slow. A locked part there reads 1025 (1023 at slow) in
       every window and never locks.
     - serious
     - Both window edges are rising edges of one wire, cnt_mark, taken by
       one retiming flop at the quadrature clock into a toggle that the
       clear resets. The model's counter adds the count offset against gate
       phase that the ripple check measures.
     - make ripple-check (doc ripple check): windows of exactly 6 periods,
       with the gate phase swept in 5 ps steps over a whole period at 4.0 GHz
       and both band-end frequencies, count 6 at all 458 phases at tt, slow
       and fast (schematic), so model/count_offsets.json from that sweep is
       all zeros. Logic bench cases counter_high_at_lock, gate_phase_sweep,
       stuck_10mhz and stuck_10mhz_slow. The vco bench's divide check at
       every corner (divide_all_bands).
   * - S13
     - The amplitude set point follows absolute temperature and moves the
       frequency about -53 MHz from cold to hot, more than the fine range
       can hold after a search at one end.
     - serious
     - A set point flat in temperature, band tables at both temperature
       ends and a measured drift that lock survives.
     - The set point's resistors are rhigh, whose fall with temperature
       cancels most of the PTAT current's rise: hand core decks give
       -6.9/+3.1 % at tt, -9.0/+5.2 % at ss and -5.0/+0.8 % at ff over -40
       to 105 °C, against -17.2/+15.9, -20.1/+20.6 and -13.7/+11.5 %
       (design notes). make drift (doc drift) measures the bands the search
       visits at both ends of tt and ff and runs the model from one end to
       the other: lock survives 17 to 57 °C of drift and no case the whole
       range, and the ss pair is missing (drift_hold, open). The logic
       bench's case drift_past_the_fine_range shows loss of lock flagged and
       locked low after such a drift. The aac bench is not built yet.
   * - S14
     - After standby release the lock detector needed three windows after
       the 8-cycle release, so locked rose 0.999 to 1.050 us after the write,
       while the relock row timed only the phase error.
     - serious
     - When locked was high at standby entry and neither the band nor a
       recal intervened, lock is declared after the relock count (LOCKCFG,
       two by default) with the pair rule intact. The relock figure is the
       later of the phase-error instant and the rise of locked.
     - Logic bench cases relock (locked 0.853 us after the write at
       243.75 MHz), relock_release_steps (div16 released 2 to 4 VCO cycles
       late), relock_standby_before_lock and relock_recal_in_standby (full
       rule).
       The model bench's relock row is timed on both instants at every
       corner.
   * - S15
     - The bypass one-shot opened 321 ns after vco_en at fast, within 9 ns of
       the search's first band switch, so later band switches settled
       through the 30 kHz path, and a recal never reran it.
     - minor
     - aac_fast from the controller holds the bypass closed through the
       search and opens it as the last window begins; recal closes it
       again.
     - Model bench at every corner, the bypass-opening decks from the last
       band switch through the sixth window (the step of the opening is +0.71, -2.31 and +0.78 MHz at tt, slow
       and fast, 0.03, 0.21 and 0.01 count in the sixth window and 4.8, 16.0
       and 5.3 ps of phase error in lock, against half a count and 20 ps). Logic bench
       cases aac_fast_cold_start (with the fifth-window search end),
       aac_fast_release, aac_fast_manual_band and aac_fast_recal. make cold-start-search, the
       transistor cold start from band 31 through the whole search, outside
       CI (doc cold start search).
   * - S16
     - The tail-noise estimate used the first cut's filter and pump and left
       out the tail device's own noise (0.32 ps at tt with both).
     - minor
     - The estimate takes the loop's values from the model bench, or the
       jitter bench carries the tail path.
     - make tail-noise takes R1, C1, C2, the pulsed pump gain and the local
       gain from the model bench's parameters at the corner and adds the
       tail and enable devices: 0.309 ps at tt and 0.186 ps at slow, 0.029
       and 0.021 ps above 5 MHz (commit 828d0e2, before the set point moved
       to rhigh). The jitter bench is not built yet.
   * - S17
     - cp_en enabled the pump's bias on the same edge as the detector's
       release, while the pump needs 44 to 95 ns to start.
     - minor
     - The pump's bias, V-I stage and mid-supply divider follow bias_en,
       tied to vco_en, so they start 8 clk cycles before the release.
     - make release-run (doc release run): the pump starts within 68.0,
       98.5 and 66.3 ns of bias_en at tt, slow and fast against 125 ns, and
       after ten reference cycles the phase error is 40 to 47 ps smaller
       than with the bias on cp_en. vctrl stands 5.3, 8.3 and 3.8 mV off at
       the first reference edge against R4's 5 mV, listed as
       release_vctrl.
   * - S18
     - Ten transistor cycles are too short to show the loop's response; a
       420 ns run at tt undershoots to -50 ps where the model gives -11 ps,
       and the bench's lock state drifts by several MHz.
     - serious
     - A settled start for the loop bench, a long run at each corner
       outside CI, and the mechanism carried by the model.
     - The start presets the oscillator's varactor taps, gates and band
       switch nodes for the kick and opens the hold switch for its delay;
       make settle-check (doc settle check) moves 0.491 MHz over 200 ns at
       tt and 0.679 MHz at fast against 0.5 MHz. The model and the stand-in
       carry the loaded C2, the varactors' charge on vctrl and a 10 ns slow
       part of the tuning (design notes). make long-loop (doc long loop
       run) agrees within 6.9 to 15.4 % of the step over 100 cycles at tt,
       slow and fast, with undershoots of -24 to -25 ps on transistors and
       -17 to -19 ps in the model, so the model's lock instant after a
       100 ps step is 60 to 69 % early (long_loop, open). The loop bench's
       ten cycles give model_agreement 6.9 to 13.5 %.
   * - F1
     - Separate start and stop lines would reach the counter with the
       controller's skew and bias the count at a fraction skew/period of the
       gate phases.
     - serious
     - Both edges on one wire through one retiming flop; the ripple check
       sweeps the gate phase in 5 ps steps.
     - As S12.
   * - F2
     - With the previous window cleared in standby, a relock count of one
       judges a window alone, and a loop stuck 1.28 counts off would be
       declared locked 72 % of the time.
     - serious
     - The relock count applies only when locked was high at standby entry,
       and is two windows with the pair rule intact.
     - Logic bench case relock_into_stuck: loops stuck 1.28 and 1.5 counts
       off on either side at four gate phases each are never declared
       locked.
   * - F3
     - A steady error under two thirds of a count never set loss of lock, so
       a part 0.6 count off with vctrl at the rail kept locked high.
     - serious
     - The window comparator (vwin) sets loss when vctrl leaves 0.3 to
       0.9 V, the error summed over the last 16 windows beyond ±2 counts
       sets it too, and after a loss lock needs 16 clean windows.
     - make vwin-check, the vwin bench at tt, slow and fast outside CI
       (doc window comparator check: trip points within 0.55 % of vdd of
       vdd/4 and 3·vdd/4, 10.4 to 11.9 mV of hysteresis, standby leakage
       under 4 pA at the fast, hot, low-supply crossing). Logic bench cases
       steady_error_at_rail and steady_error_in_window (vwin forced high),
       at 0.55, 0.6 and 0.65 count, end with locked low and loss set.
   * - F4
     - The tests as first written would not fit CI: a transistor cold start
       from band 31 is about 52 CPU minutes.
     - serious
     - The full search is a make target outside CI; in CI a short preset
       deck covers the last band switch, the bypass opening and the sixth
       window.
     - As S15. The CPU of every bench is in the bench times record.
   * - F5
     - aac_fast falling only at the search's end would never fall after a
       release or in manual band, and held low there the restart would lose
       the bypass.
     - minor
     - aac_fast is high for the first 6 of the 8 release cycles, and falls
       at tracking entry in manual band.
     - Logic bench cases for each path. At slow the delayed opening comes
       3 ns after the release (design notes).
   * - F6
     - The pump's mid-supply divider was switched only by en or preset, so a
       bias enable alone would leave the V-I stage at zero current.
     - minor
     - The divider's bottom switch follows bias_en as well, and the release
       run drives the pins in the controller's order.
     - As S17.
   * - F7
     - Fifty reference cycles end before the transistors return inside
       ±20 ps, so a model that undershoots less passes cycle by cycle and
       declares lock about 200 ns early.
     - minor
     - The long run covers at least 100 cycles, compares the lock instant
       as well, and adds a 250 ps step.
     - make long-loop: 100 cycles at tt, slow and fast and a 250 ps step at
       tt, compared on the lock instant (doc long loop run). The 250 ps step
       agrees within 7.7 % on it, the 100 ps steps do not (as S18).

Review of the repairs
---------------------

The count window and controller repairs were read again with short runs of
the counter at the temperature ends of its corners and a check of the RTL's
lock rules against a counter whose marks are decided one edge early at
random. Figures in the failing cases are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - At slow devices, 1.14 V and -40 °C two windows of 6 periods at
       4.21 GHz, not cleared between them, read 6 and then 8. The carry of
       each hold stage was its state node, which reached only 0.97 V, and
       the keeper on the first node of x2 pulled it down through the
       evaluating foot, so count2 fell 554 ps late. The ripple check ran only
       tt, slow and fast. Through div2q at that crossing the deck stopped at
       its operating point with KLU, and with the default solver 27 of 56
       windows at 3.60 GHz read wrong.
     - serious
     - Every hold stage buffers its state node into a full-swing carry, the
       keeper on the first node is fed from that node and stays off the
       evaluating stack, and the output pull-down is doubled. The ripple
       check runs slow_cold and fast_hot too, with counts that carry through
       every bit, and a deck on KLU with no operating point runs again on
       the default solver.
     - make ripple-check at five corners (doc ripple check): every whole window, every adjacent pair of A and B and every carry through 0x7FF and 0xFFF right at tt, slow, fast, slow_cold and fast_hot on the stages of commit 22a9168 (schematic). The vco bench's divide check counts right in every band at every corner in the whole sign-off run of commit 0324da7 (.ci/run on a clean clone with an empty HOME, 2026-12-23), where it had missed two windows at slow before.
   * - C2
     - Each tracking window had its own marks and a clear, so a mark taken
       one ck90 edge early entered one window only and the windows read -1,
       0 or +1 independently. With the RTL's rules a locked loop lost lock
       within a median of 13 windows at p = 0.5 and 886 at p = 0.02.
     - serious
     - Two counters on the window toggle and its complement. In tracking
       every mark closes one window and opens the next, and each window's
       count is the closed counter's reading less its previous one.
     - Logic bench cases dithered_marks_0p02, 0p1 and 0p5 (2000 tracking
       windows each, seed 20) keep locked and never set loss, and the stuck
       and steady-error cases still lose lock: all pass in the whole sign-off run of commit 0324da7 (.ci/run on a clean clone with an empty HOME, 2026-12-23). The ripple check's
       adjacent pairs on transistors sum to the marks' distance at every
       phase (as C1).
   * - C3
     - The model bench fitted C2 on the filter alone (0.904 pF at tt), while
       the pump, the window comparator, the wire and the varactors add about
       0.6 pF at vctrl, enough to take the peaking at fast from 1.20 dB to
       about 1.4 dB.
     - minor
     - The model bench fits the filter with the pump, the window comparator
       and the wire at each reference's lock voltage and adds the varactors'
       load from a short deck of their own.
     - Model bench rows bandwidth_low, bandwidth_high and peaking: 3.81 to 5.20 MHz and at most 1.385 dB of peaking (fast) over the three corners in the whole sign-off run of commit 0324da7 (.ci/run on a clean clone with an empty HOME, 2026-12-23), model on schematic parameters, against 1.5 dB. Relock is 0.7221 us at every corner.

