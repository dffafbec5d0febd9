Design review
=============

The plan was read against the specification before any circuit existed, by
readers who had no part in it, and each fault below was shown with a worked
case. The plan was then fixed. A second reading of the plan added the cases
D1 to D4. Figures in the failing cases are hand estimates from the plan, not
simulations. The simulated drift behind D1 and the full-window runs behind D4
are schematic block runs, given in the design notes. The last column names the test or run that covers each finding, and
says plainly where that test is not built yet.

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
       band by the same rule. The logic bench cases at band boundaries and
       the model's cold-start sweep are not built yet.
   * - R2
     - The first filter (15 kOhm, 11 pF, 0.9 pF) peaks 1.8 dB at tt and 2.3 dB
       at the low-gain end, against the 1.5 dB limit. Peaking follows the
       ratio of crossover to the zero, not the phase margin.
     - serious
     - R1 13 kOhm, C1 24 pF, C2 0.9 pF with Icp 400 uA: zero 0.51 MHz,
       bandwidth 5.0 MHz, peaking under 1.2 dB over the Kvco spread.
       Acquisition slows to about 1.1 us, carried by the cold-start budget.
     - The filter is built to these values (lf). The model's bandwidth and
       peaking rows and the unit test of the peaking measurement are not
       built yet.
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
       at each process; results in the pump check record. The model's
       bandwidth rows are not built yet.
   * - R4
     - Enabling the pump together with the oscillator on standby release let
       the detector hold UP with no feedback edges, moving C1 by about 0.3 V
       before the oscillator settled, so relock became a full acquisition.
     - serious
     - Standby opens the tail and freezes the amplitude loop's held node. On
       release the oscillator and div2q restart with the detector in reset,
       and after 8 clk cycles div16, the detector and the pump are released
       on one reference edge.
     - The aac holds its filter node with en low. The transistor
       standby-release run, the model's relock row and the check of the
       enable order in the logic bench are not built yet.
   * - R5
     - Standby written during the search froze a half-searched band, up to
       270 MHz off, with neither cal done nor cal fail set.
     - serious
     - Standby and recal act only while tracking. A request during start-up
       or search aborts it, and the whole search runs again on release.
     - Logic bench cases with standby in each window. Not built yet.
   * - R6
     - div2q and the first TSPC stages sized for 4.1 GHz drop edges in
       band 0, which reaches about 9 GHz where slow devices meet best-case
       passives. The count reads low and the search runs the wrong way.
     - serious
     - div2q is sized to 9.5 GHz and the first stages of div16 and ripple
       and the count gate to 4.75 GHz at slow devices. The band code resets
       to 11111, the slowest band.
     - divide_all_bands row (vco bench). The crossing of slow devices with
       best-case passives and the logic bench case with a counter that drops
       counts are not built yet.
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
     - Logic bench case with a loop stuck 10 MHz off. Not built yet.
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
     - Not built yet: needs the model and the logic; listed as drift_hold in
       the pending list. The oscillator's drift at a fixed band is measured
       with the vco tuning bench.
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
     - Not built yet (logic and C code); listed as locked_in_standby.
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
