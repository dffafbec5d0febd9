Design notes
============

Each entry is a failure met while the loop was built, with its cause and
the fix. Every figure is from the schematic (transistors and the kit's
passives), except where an entry says it comes from the loop model or, in the
last section, from the extracted div2q. The sections up to "Bringing up the loop" describe
the first cut; the next section covers the second cut (corners, logic and
model), whose blocks replace some of the first cut's, as it says, and the
next covers the repairs of the count window and the controller, and the last
the loop's response over 100 cycles and the drift after the search. Figures in the
block sections come from each block's own testbench decks, run at the corner
named while the block was designed, outside CI; those decks are not kept in
the repository, except the tuning bench (benches/vco_tuning.sh) and the pump
check (benches/pump_check.sh), and the ripple check (benches/ripple_check.py,
make ripple-check). Figures in the loop sections name their run.
The first whole sign-off run is the clean-clone CI run of commit 884e132,
with the detector enabled by cp_en. The second is that of commit 3030649,
with the detector released with div16 and the lock voltage from short
decks. The third, of commit 06586be, finds the lock voltage on the whole
PLL. The fourth, of commit 0d01752, changes only how decks round their
stop time and gave the same figures. The README's table gives the whole run
of commit 7cfb7ee, the first with every bench complete at every corner. A
signoff sim run is a single bench at one corner, outside CI.

Loop bench and measurements
---------------------------

Behavioural divider crashed ngspice
   The behavioural div2q left its ib pin unconnected inside, so the bias
   current had no path and ngspice stopped with a segmentation fault and no
   message. The model now ends ib in a resistor to vss, as the circuit ends
   it in a diode, and the behavioural oscillator does the same on vtail.

Edge times lost to the printing precision
   wrdata prints seven significant digits by default, which at 500 ns is a
   0.1 ps grid and folds neighbouring time points onto one value. The benches
   set numdgt to 12 before writing waveforms.

Repeated time points
   With event-driven elements in the deck (the behavioural dividers) ngspice
   writes a time point several times while the events settle. The waveform
   reader keeps the last row of each repeated time and still rejects time
   that goes backwards.

Last reference edge without its feedback edge
   A run that stops between a reference edge and the feedback edge that
   follows it pairs that reference edge with the previous feedback edge, a
   full period away, and the phase-error measurement rightly refused it. The
   loop run goes on 2 ns past the 600 ns after the step, and reference edges
   in its last nanosecond are left out.

Whole-PLL operating point did not converge
   With fb_rstn tied high, the operating point of the whole PLL failed in
   gmin stepping, source stepping and the transient operating point alike.
   Removing blocks one at a time showed that the TSPC stages of div16 and of
   the dummies on ck180 and ck270 were the cause: their dynamic nodes have no
   defined DC state. The benches now hold fb_rstn low through the operating
   point and release it 1 ns into the run, which is also what the IP does on
   power-up.

Pump enabled in the middle of the run
   The first loop bench switched cp_en on between two feedback edges. The
   pump's bias needs 44 to 95 ns to reach its current after en rises, so the
   first corrections of the phase step came from a pump still starting. The
   pump and detector are now on from the operating point, and the phase step
   is set by holding the reference source low until 100 ps before the first
   feedback edge after div16's release, so the detector sees no edge before
   that pair.

Detector came up pumping down
   The detector's en was wired to cp_en, high through the operating point,
   and the detector's latches came up with dn set. In the first whole
   sign-off run vctrl fell from its 0.6146 V precharge to 0.015 V before the
   first reference edge at tt, the loop counted 33 VCO cycles in its first
   feedback period while vctrl recovered, and the bench rightly gave no lock
   figure. Forcing up and dn low by .ic did not hold, because the latches
   regenerate. The detector's en is now wired to fb_rstn, so it leaves reset
   with div16 while cp_en brings up the pump's bias beforehand (44 to
   95 ns), in the top level and in the settling run's deck alike. In the
   second whole sign-off run, every feedback period of the ten
   whole-transistor cycles at tt held 32 VCO cycles and the 100 ps step
   fell to 5.5 ps while vctrl rose from 0.6205 to 0.6327 V, and the lock_tt
   row was met at 16.4 ps.

Whole PLL off the short decks' lock voltage
   The lock voltage came from short decks of the oscillator core, whose
   start and loads differ from the whole PLL's, and the whole PLL ran
   8.2 MHz (tt) and 9.0 MHz (slow) above the target there. With the
   detector released with div16, the second whole sign-off run saw the
   slow corner's ten transistor cycles drift from +99.8 to
   -51.3 ps with vctrl falling, and the bench rightly refused the sense of
   the correction. The bench now finds the lock voltage on the whole PLL
   itself: one step by the short decks' gain, then secant steps on the
   whole PLL's own gain, each a 20 ns run with the pump off, until it runs
   within 2 MHz of the target (at most three runs). The whole PLL's gain
   from the last two runs also sets the settling run's stand-in. In the
   third whole sign-off run (commit 06586be) this took three whole-PLL runs
   at tt and at slow. It moved the lock voltage from 0.6146 to 0.5387 V at
   tt, where the whole PLL then ran at 8.00013 GHz (102.6 MHz/V on the
   whole PLL against 154.4 MHz/V in the short decks), and from 0.5343 to
   0.4503 V at slow, where it ran at 7.99990 GHz (111.8 MHz/V). Every
   feedback period of the ten transistor cycles held 32 VCO cycles. The
   step fell from 99.9 to 54.6 ps at tt and to 4.6 ps at slow, while the
   settling run's stand-in took it to 68.4 and 70.5 ps over the same ten
   cycles, so the two runs still respond at different rates. That
   difference is what the model agreement row will measure, and it stays
   open until the stand-in is fitted to the transistor divider's edge.

Operating point needs stepping
   With the detector held in reset the whole PLL's operating point no longer
   converges directly. With the default solver gmin stepping fails and
   source stepping completes it; with KLU the first attempt reports a
   singular matrix at the noise node of an off device in the detector's
   reset stack, and dynamic gmin stepping completes it. The benches' log
   check refused both. It now accepts a singular matrix or a failed gmin
   stepping only when a later stepping method completes, and every other
   failure line still stops the bench (unit tests in tests/test_log.py).

Power window cut short
   The decks' stop time was written with seven significant digits, and with
   KLU's time points the power deck's last sample fell a few fs short of the
   averaging window, which the power measurement rightly refused. Every
   whole-PLL and loop-path deck now rounds its stop time up to a whole ps.

Amplitude settling run too slow
   The settling run of the amplitude loop took 25 minutes for 400 ns: the
   oscillator and div2q hold the time step near 2 ps. The amplitude loop
   settles in 92 ns at tt and 159 ns at slow, so the run is now 250 ns long
   and carries div2q's clock inputs as 15 fF a side. A looser truncation
   tolerance (trtol 40) was tried to lengthen the steps and stopped the run at
   start-up with a time step too small, so the default tolerance stays.

Route resistance in the output driver
   cmldrv first modelled its 200 um route to the serializer with the kit's
   Rparasitic, which the sign-off netlister does not accept in a cell. The
   route is now carried as 40 fF a side, capacitance only, which is also how
   the drawn layout will be extracted.

Detector, pump and filter
-------------------------

Replica trim loop on the pump
   A trim loop that matched the up and down currents through a replica node
   lagged behind fast moves of vctrl, and its saturated amplifier pulled the
   down bias about 10 % low, so the pump gain at ±100 ps was about 2.5 times
   too high and the dump node ran to the rail. The loop was removed; matching
   now comes from cascoded NMOS sinks, switch replicas in both reference
   diodes and a down copy 1.6 % narrower.

NMOS sink current rose with its drain voltage
   The lv NMOS sink gained 9 to 11 % from 0.3 to 0.6 V across it, even at
   L = 1 to 4 um. A wide 0.3 um cascode with a low-voltage bias now holds the
   sink drain near 0.15 V.

Offset of the V-I amplifier
   An 8 to 36 mV systematic offset spread Icp·R1 over -3.8 to +5.6 % across
   process and temperature, and at ff and 105 °C one input device was close to
   triode. Longer pass, copy, input and load devices (2 um) bring the spread
   to ±1.6 % at 1.2 V.

Reset pulse of the detector
   With a reset pulse near 120 ps the later output pulse collapsed for large
   phase errors and the charge at ±100 ps doubled: the five-stage output
   chain filters pulses under about 130 ps with these gates. The reset pulse
   is about 180 ps at tt (124 to 253 ps over the corners).

Static offset of the detector
   The two switches on vctrl were driven through paths with different edge
   shapes, which gave -8 fC a cycle, about 20 ps of static phase error. A pass
   gate ahead of the up chain, an inverter ahead of the down chain and one
   trimmed inverter brought the first cut's offset to -0.1 ps at 0.6 V.

Standby current of the pump
   In standby the V-I amplifier's mirror, and then its input pair with both
   inputs at the rails, fed 30 and then 72 uA into the gate pull-down. A PMOS
   switch now cuts the amplifier's supply, and the first cut's standby drew 26 to
   67 nA.

Slow start of the pump
   The pump took 200 to 300 ns to reach its current after en, because 8.5 pF
   on the up reference node charged from 30 uA and 1 pF of cascode gates from
   3.8 uA. Doubling the reference branch and quadrupling the cascode bias
   branch brought the first cut to 44 to 95 ns.

Oscillator
----------

Varactor stalls the transient
   The kit's rfmode=1 NMOS, used as the MOS varactor because the
   accumulation varactor stops a transient above 50 °C, stops some runs with
   a time step too small at the vctrl source or the coupling MIM's inner node
   under trap at the default truncation tolerance. In the tuning bench,
   trtol=1 gave no failure in about 1,100 runs at about 10 % more CPU; gmin,
   reltol, rshunt and xmu changes were erratic. The sign-off benches still run
   at the default tolerance, which is what stopped the fast corner (see the
   start-up failure above).

Large start kick pulls the frequency
   A ±0.2 V .ic on the tank put about 140 mA into the coil at t = 0 and
   stepped the common mode into the varactor bias nodes, whose 4 to 18 ns
   recovery made the frequency creep 9 MHz. The tuning bench starts at ±24 mV
   about the oscillating common mode (0.83 V at tt, 0.75 V at slow, 0.92 V at
   fast) and settles within 1 ns. The sign-off benches still start at 0.75 and
   0.45 V; their short decks read about 22 MHz low at tt, and the whole PLL ran
   27 MHz above the lock voltage that they predicted.

Headroom at 1.14 V
   With 24/0.18 NMOS and 48/0.13 PMOS pairs the tail had 0.05 V across it
   and the peak was 0.17 V at slow. The pairs are now 72/0.25 (L = 0.25 um
   gives the most current at low gate drive) and 208/0.13, and their
   capacitance replaced a 250 fF fixed MIM. The wide pairs make the frequency
   follow the amplitude (about -0.95 MHz per mV) and the temperature (-88 to
   -152 MHz from -40 to 105 °C at band 10000, vctrl 0.6 V), both noted in the
   design review.

Varactor gain off centre
   With the varactor gates at vdd the C-V step sat at 0.69 V and moved with
   vdd; at fast the half-range gains split to 75 and 199 MHz/V. Two segments a
   side, L = 0.25 um biased at vdd and L = 0.18 um at 0.67 vdd, centre it, and
   every half-range gain of the first cut was inside 140 MHz/V ±25 % at all
   three corners in the tuning bench. Local gains over ±25 mV were not, which
   the second cut addresses.

Resistor bias on the bank switches
   A 100 kOhm rppd on each switch node added about 9 fF and nearly halved
   the unit's on/off capacitance ratio. Each switch node is held by a weak
   inverter of its own bit instead, so an off switch sees -1.2 V gate to
   source.

Bias and amplitude loop
-----------------------

PTAT start-up stuck on at cold
   The start-up leak (0.5/20 um) sank 4 to 5 uA, more than the one-unit copy
   of the core current, so the start-up device stayed on: the current was the
   same at -40 and 27 °C and moved ±8 % with the supply. A two-unit copy and a
   0.3/30 um leak fix it; the output is 7.87, 10.03 and 12.70 uA at -40, 27
   and 105 °C (tt, 1.2 V).

PTAT power-down leakage
   M2 (80 um) leaked 1.35 uA through Rb with its gate at vss at fast devices
   and 105 °C. A switch that opens M2's drain brings it to 23 nA.

Amplitude loop too slow
   The tank common mode moves about -60 mV per mA of tail current. It reached
   the reference at once but the held node only through the filter, which
   cancelled half the loop gain, and the first stage had a gain of 1.8; the
   amplitude was still 0.77 V at 300 ns. C2 now returns to the replica output
   (ref), and the pairs are W/L 32 with 50 kOhm loads. With the real
   oscillator it settles in 92 ns at tt and 160 ns at slow, after C2 was also
   cut from 2 to 1 pF for the slow corner.

Presetting the held node alone
   C2 holds filt - ref. A bench that preset filt alone took ref from the tank's
   forced common mode, so the held difference was wrong and the oscillator
   stopped for about 100 ns. The benches preset both nodes.

Slow restart after standby
   vtail took 20 to 25 ns to return because the gate of the x8 base mirror
   (32 um2 from 10 uA) was slow. 2/0.5 um units bring it to 4 ns.

Amplitude 20 % low at slow
   1 um NMOS input switches dropped 0.5 V with body effect and pushed the PTAT
   outputs into triode (6.7 of 8.6 uA delivered), and the injector PMOS lost
   10 to 20 % in triode. 4 um switches, a W/L 8 injector at L = 1 um, W/L 4
   sinks and rebalanced resistors restore it.

Amplitude over temperature (stretch, open)
   The set point is a PTAT current through an rppd ratio, so the amplitude
   follows absolute temperature: -14.0/+8.5 % at tt, -19.2/+15.1 % at slow and
   -8.9/+6.1 % at fast over -40 to 105 °C (schematic runs outside CI). The
   stretch goal of ±10 % is met at fast only; a CTAT part in the set point,
   such as a fraction of a Vgs, would flatten it.

Quadrature divider
------------------

Three devices under the load
   A latch of tail, clock pair and data pair left the tail at 60 to 100 mV,
   in triode, at 1.14 V and slow devices, and the latch gain fell below one,
   so it never divided. The track tail is now itself the clock device, driven
   from the tank through 150 fF and biased from the mirror through 10 kOhm,
   and the hold tail runs from the mirror alone.

Input capacitance of clocked tails
   Clocking both tails needed about 24 um of clocked device a side, 28 to
   34 fF on the tank. With only the track tail clocked it is 18.8 to 19.6 fF.

Latch gain at balance
   At 0.3 V swing the latch needed gm/Id above about 7. The swing is now 0.4
   to 0.5 V and a narrow (0.2 um) reference diode raises the bias density.

CML-to-CMOS converters stuck at slow
   Self-biased inverters had about 0.1 V of overdrive at their switching point
   at slow devices, a gain near one at 4.75 GHz, and the CML common-mode
   ripple pushed the duty cycle to 39 to 63 %. Each converter is now a
   differential mirror amplifier followed by two AC-coupled, self-biased
   inverter pairs (PMOS to NMOS width 2:1). A DC-coupled version stuck at
   typical or fast because the amplifier's output level moves 0.2 V over the
   corners, and a cross-coupled PMOS version either latched or lost its level.

Held state leaking away
   A DC share in the track tail, added to raise the free-running frequency,
   leaked the held state, and at slow devices with best-case passives at
   7 GHz the divider stalled balanced. It was removed.

Converters slow to settle
   The AC-coupled stages take 8 to 10 ns to settle at slow devices, and 10 ns
   runs showed false quadrature errors of up to 4°. Phases are taken from 10
   to 18 ns.

TSPC dividers and ripple counter
--------------------------------

TSPC output too weak to clock the next stage
   The TSPC cell toggled at 5.5 GHz alone at slow devices, but its output
   would not clock a following stage above about 4.75 GHz: the precharged node
   discharged late and the output spent too little of each cycle high. A
   2 um evaluate stack and a 1.5 um pull-up on the state node give 5.75 GHz
   with the next stage attached.

Ripple stage 1 at 4.75 GHz and slow
   The small q inverter, loaded by the count output, gave a carry of only
   0.86 V high for 120 ps. Skewed output inverters (q 0.8/0.6 um, qb 2.0/0.8
   um) bring the carry back to 50 % duty.

Clock gate
   A NOR fed from a buffered clock gave 60 to 75 ps edges at slow and stage 0
   divided by 3; the gate is now a NAND and an inverter, with the clock input
   inverter sized as one TSPC clock pin. The NAND's weak PMOS gave 143/67 ps
   of gated-clock duty at slow; it is now 3 um.

Bit lost after the window closed
   In the first full 64-cycle window at fast devices and 105 °C, bit 11 flipped
   about 100 ns after the gate closed: with the clock stopped high and the
   state at 0, PMOS leakage raised the first node to 0.37 V, the precharged
   node drooped, and the state rose far enough to clock the next bit. Stages 1
   to 11 now use tspc_hold, a TSPC cell with weak keepers on the first node,
   both sides of the precharged node and the state node. With it the full
   window (256 ns at 4.0 GHz, then 100 ns held) reads 1024 for 1024 edges at
   fast devices, 105 °C and 1.26 V, and 1023 at slow (schematic runs outside
   CI, about 800 CPU seconds each). A plain TSPC stage with its clock stopped
   low, as stage 0 is, flips after 400 to 700 ns there, which is longer than
   the count is held.

Runt on the gated clock
   At slow devices and 4.75 GHz, 2 of 10 gate timings a tenth of a clock
   period apart gave a partial pulse on the gated clock (0.77 V for 41 ps at
   the window's start, 0.58 V for 9 ps at its end). A gate edge near the
   sampling edge leaves the first retiming stage part way for a whole cycle,
   since a TSPC stage has no regenerative loop. Every count in that sweep was
   still within one. A cross-coupled pair on the first stage, a flip-flop and
   latch gate, and a latch clocked from the pin were tried and each failed at
   slow, because the block's internal clock edges (55 to 75 ps) leave too
   little of a 105 ps half cycle. The two-flip-flop gate stands.

Window a period too long
   In the whole run of 3e409e5 the vco bench counted 13 for 11.79 quadrature
   cycles (band 18, vctrl 0.9 V, tt), 10 for 8.94 (band 28, 0.3 V, tt) and 14
   for 12.91 (band 3, 0.9 V, fast). Those decks, rerun with the retiming nodes
   saved, show clean gated-clock pulses and one toggle of stage 0 for each, so
   the retimed window itself was a period long. The first TSPC flop took a
   rising gate that crossed half supply 15 ps after clkd rose (2 ps at fast),
   but missed a falling gate 44 ps before it (27 ps at fast), because its input
   stage pulls down unclocked and pulls up through the clocked stack. A window
   whose length fell just short of a whole number of periods then gained one.
   In the same decks open rose 115 ps after clkb fell, 9 ps before clkb rose
   again at 3.93 GHz, so at 4.37 and 4.75 GHz a window can open inside a
   counted half cycle. The ripple check (make ripple-check) at tt shows it
   with the product's counter: 3 of 12 windows of 9.98 periods are a period
   long at 4.37 GHz, and at 4.75 GHz open dips through half supply inside the
   windows. Not mended yet (divide_all_bands stays open).

Strongarm retiming not kept
   A retiming with a strongarm first flop (gate against its own inverse at one
   clkd edge), a clocked-inverter second flop on clkd and clkdn, and the nand
   gated by clkdn cut the difference between rising and falling gates from
   about 60 to 8 ps at tt. In copies of the three failing band decks it counted
   11 for 11.79, 9 for 8.94 and 13 for 12.91. The ripple check rejected it.
   At tt one window of 16 was a period long at 4.37 GHz and two lost their
   first pulse at 4.75 GHz, because a late strongarm decision passes through a
   second flop with no regenerative loop. At slow, with ck90's edges taking
   43 ps from 20 to 80 %, the strongarm, its latch and the second flop needed
   more than a period and the counts fell to 6 to 8 for 10-period windows,
   where the TSPC retiming counts 9 or 10. Variants tried on the way (a nand
   latch behind the strongarm, a second strongarm as the second flop, a
   threshold reference in place of the inverse, a buffered complement with a
   cross-coupled latch, a clocked feedback inverter on the master) each failed
   for a speed or ordering reason at one corner. A regenerative second stage
   that settles within half a cycle at slow is the next step.

Output driver
-------------

First cut too large and too weak
   A 10 um pair at 2.8 mA into 200 ohm loaded the divider with 19 fF a side
   and gave only 0.32 V at tt. The pair is now 6.6 um with 425 ohm loads.

No headroom for the tail
   With the input common mode at vdd - 0.15 V and the pair width capped by the
   input capacitance, the tail has 0.09 to 0.3 V across it and runs in triode
   at slow (1.7 mA instead of 2.4 mA). The tail is wide (300 um at 0.3 um) and
   the swing still passes at slow, 0.341 V peak-to-peak a side at 4.1 GHz.
   More current made slow worse, so each driver uses about 1.7 mA.

Mirror ratio of a narrow diode
   A 1 um diode against 11 um tail fingers gave 1.29 times the width ratio,
   because narrow devices are weaker per um. The diode is 2 um and the ratio
   was set by simulation.

Bringing up the loop
--------------------

The loop was first closed in a working copy with the behavioural oscillator
and dividers and throwaway stand-ins for the detector, pump and filter, which
were still being designed (none of them is kept). It locked with a 99 ps
first error settling to 4.6 ps over 600 ns. The dividers on transistors were
then swapped in with the behavioural oscillator; that 600 ns run had used over
70 CPU minutes when it was stopped to free the machine for the sign-off run,
so that step has no result.

Whole-PLL run too slow for a settling run
   The whole PLL on transistors, about 700 PSP devices, advances 10 to 15 CPU
   seconds a simulated ns at 2.5 ps steps, so 600 ns would take more than two
   hours a corner. As the specification provides for runs over 30 minutes,
   the loop bench settles the loop with the oscillator and dividers as
   behavioural models fitted to the corner's own short decks (band frequency
   and oscillator gain), the detector, pump, filter and reference buffer on
   transistors, and then runs ten reference cycles of the whole PLL on
   transistors from the same preset state and phase step, which must show 32
   VCO cycles in every feedback period and a correction of the right sign.
   The whole-PLL decks now use KLU. In a signoff sim of the loop bench at
   tt the 20 ns alignment run took 173 s with it (8.7 CPU seconds a
   simulated ns), so a 600 ns run would still take about 90 minutes a
   corner.

Start-up failure at the fast corner
   At the fast corner the amplitude settling run stopped 0.29 ns after start
   with a time step too small at the vctrl source. The run starts the
   oscillation with an unbalanced .ic on the tank (0.75 and 0.45 V), and the
   varactor stall described under the oscillator is the likely cause. In a
   5 ns test, a 50 ps, 2 mA current pulse across the tank instead of the .ic
   starts cleanly at fast, tt and slow (0.93, 0.91 and 0.84 V differential
   peak at 5 ns), and the tuning bench's small kick with trtol=1 ran about
   1,100 points without a stall. The second cut starts every oscillator with
   a current kick (last section).

Second cut: corners, logic and model
------------------------------------

The second cut reworked the oscillator, the pump and the loop bench, and added
the controller, the loop model and the model bench. Figures in this section
come from signoff sim runs of single benches at the corner named, made while
each part was designed, unless they name the whole sign-off run. The
behavioural vco, div2q and div16 models of the first settling run are
replaced by a phase-domain oscillator and divider (behavioural/feedback.spice)
that ends in div16's last TSPC stage on transistors.

Varactor bias too slow for a stepped deck
   The 25 kOhm varactor bias resistors on about 160 fF gave a 4 ns time
   constant, so a vctrl step inside one deck left tens of MHz of error. The
   bias resistors are 5 kOhm, and the slow end of a band deck is measured
   3 ns after the step.

Bare vctrl step stalled the transient
   With three varactor segments, altering a DC vctrl source stopped the run
   with a time step too small. The band decks step vctrl through a 50 ps RC
   behind a behavioural source, which is bench stimulus only.

Ripple counter not cleared
   A 100 to 300 ps clear did not reset the counter once its clocks had
   stopped, because stopped stages reset through their weak keepers. The
   clear is 1.8 ns, and the count is read after the retimed window has closed
   and the ripple has finished.

Band presets off the settled frequency
   Short decks started from settled held voltages ran 19 to 49 MHz off. C2
   returns to ref, which moves as the oscillation builds, and the held node's
   own parasitics take part of that step. The held node is preset higher by
   the lost charge and then trimmed by one secant step on frequency, which
   brings the presets within 1.1 MHz of a settled run at bands 0 and 31 at
   every corner and crossing except slow devices at -40 °C.

One hump in the varactor curve
   Three equal segments gave one hump in the local gain. Spreading the
   segment biases (vdd, 0.79 vdd and 0.58 vdd) and lengthening the high
   segment flattened it at tt, but the biases follow vdd, so the humps move
   about 0.1 V between slow and fast and the fast corner peaks at 196 MHz/V in
   band 16.

Gain cannot hold across the bands with one varactor
   The local gain scales as the tank capacitance to the -3/2, about 1.5:1
   from band 0 to band 31, which uses most of the ±25 % window by itself. At
   fast the gain runs 117 to 166 MHz/V in band 31 and 177 to 239 MHz/V in
   band 0. Varactor units switched with the bank bits would hold it; until
   then the bandwidth_high row is missed (below).

Frequency against amplitude
   The cross-coupled pairs are smaller (NMOS 72 to 48 um, PMOS 208 to 104 um)
   and the fixed MIM larger (about 190 fF), which cut the frequency's
   dependence on amplitude from -1.11 to -0.39 MHz/mV at tt, -0.73 to -0.06
   at slow and -0.96 to -0.26 at fast (band 16, vctrl 0.6 V, ±3 uA into vtail
   in short decks outside the benches).

Amplitude loop out of reach at slow and cold
   At slow devices, 1.14 V and -40 °C the first-cut amplitude loop settles at
   0.43 V against 0.6 V with its held node at 0.19 V, and the band 31 preset
   misses the settled frequency by 13.7 MHz, so the vco bench gives no
   figures at that crossing. The first-cut oscillator was almost as weak there
   (0.44 V), so the amplitude loop and bias are the part to mend.

vco bench over its CPU budget
   The ripple counter (255 transistors) triples the cost of each time step,
   and each of the 32 band decks needs about 3.9 ns of divider start-up and a
   whole feedback period at each vctrl end, about 90 CPU seconds a band. The
   bench took 52.9 and 51.6 CPU minutes at tt and fast in the whole run of
   3e409e5, against the plan's 13.

Dump buffer with a gain of two
   The pump's PMOS input pair had a diode-connected device on the dump node,
   which loaded dump with 1/gm, so dump sat 15 to 45 mV off vctrl even with
   50 uA tails. Both pairs now drive dump through mirrors only.

Transmission gates at vctrl
   Transmission-gate switches on vctrl were weak at mid-range (about 100 mV
   drop at 400 uA), and the current-source nodes jumped 0.1 to 0.2 V at each
   edge, giving offsets of -7.5 to +20 ps. Each switch now sits between its
   current source and two cascodes, one to vctrl and one to dump, and gets
   the full supply as gate drive. Cascode and switch replicas in both
   reference diodes keep up and down matched (a down copy without them moved
   the down current by up to 6 %).

Standby leakage at the hot, low-supply crossing
   Pulling the cascode sources to the rails in standby still left 16.7 nA at
   fast devices, 105 °C and 1.14 V, because the leak was the up cascode's
   drain junction. A narrower cascode (416 to 260 um) and a mid-supply hold of
   two switched diodes bring it to 4.5 nA at vctrl 0.6 V, but 12.1 nA at
   0.3 V, of which 4.9 nA is the varactors (open, in the pending list).

Pump offset near the rails at 1.14 V
   Above about 0.7 V at 1.14 V the up cascode on vctrl cannot be cut off: its
   source drifts to vctrl between pulses and it conducts from vctrl, so the
   zero-charge phase reaches +37.4 ps at slow and 0.9 V (+10.7 ps at tt).
   The down cascode does the same at 0.3 V. No fixed cascode bias was found
   with margin at both ends; a pump without a fixed-bias cascode on vctrl is
   the next step (open).

Pump bench counted the bias start-up
   The first pulsed deck enabled the pump in the middle of the run, so its
   charge count included the bias start-up and gave 4.2 to 4.3 fC/ps, ten
   times the real gain, and the model then disagreed with the transistors by
   99 %. The pump is now biased from the operating point and only the
   detector is released, as fb_rstn does, which gives 0.37 to 0.60 fC/ps over
   the corners.

Whole PLL drifting in its short runs
   With only the held node and its return preset, the rectifier and replica
   nodes started at their operating points and the whole PLL's frequency
   rose 47 MHz over its first 11 ns, which the 20 ns alignment runs averaged.
   The loop bench now presets those nodes from a short core run at the chosen
   band and releases the dividers at 6 ns; about 0.8 MHz of drift is left
   from 6 to 12 ns. The common-mode tap node cannot be preset, because KLU
   refuses an .ic on a node that touches only OSDI resistors.

Disabled pump moved a floating vctrl
   With cp_en low and the detector released, one feedback edge moved vctrl
   from 0.5387 to 0.442 V in the first-cut pump, so the pump-off alignment
   runs measured the frequency at the wrong vctrl. The whole-PLL runs of the
   loop bench now hold vctrl with a source.

Secant gain in place of the local gain
   A secant over 0.24 V gave 145.6 MHz/V, and the stand-in then corrected
   faster than the transistors (49.9 against 66.6 ps after ten cycles). The
   gain now comes from a 50 mV step of vctrl inside the second whole-PLL run.

Stand-in time step
   A largest step of 25 or 50 ps skipped the phase-domain divider's smooth
   edge and put the errors 10 to 15 ps off. At 10 ps the result is within
   0.8 ps of a 5 ps run.

Restart not a first-order response
   The oscillator's restart from the standby presets overshoots and rings, so
   a first-order fit (tt: -217.5 MHz, 2.38 ns) leaves 48.9 MHz of residual,
   and the frequency is within 4 MHz 39.7 ns after enable against 16.7 ns in
   the fit. Both are well before the detector is released, 128 ns after the
   oscillator, so the model's relock keeps the fit and the bench logs the
   measured settling.

First-cut amplitude loop too slow for the model bench
   At slow the model bench's 300 ns cold start still moves 13.7 MHz over its
   last 44 ns, past the sequencer's 312 ns wait, and at fast the restart from
   the standby presets still moves 4.9 MHz in its last 10 ns. The bench
   refuses to fit either, so the model rows have a tt figure only. A
   tail-gate filter redesign with a start-up switch settles within 0.32 us at
   every corner in block runs, but its switch steps the amplitude by 0.2 to
   0.5 % when it opens and it had not yet run in the vco, loop and power
   benches, so it was held back. The entries from "Amplitude loop with the
   tail-gate filter" on cover its merge.

Amplitude loop with the tail-gate filter
   The amplitude loop now drives the oscillator's tail through a 1.3 MOhm rppd
   and a 4 pF MIM at the tail gate, a pole near 30 kHz that is the loop's
   dominant pole, so the error amplifier's wideband noise no longer reaches
   vtail (review of the first loop, S7). The amplifier's input pair is
   16/0.5 um against flicker noise. A complementary switch shorts the
   resistor while a one-shot runs after enable (330 kOhm into 2 pF, the switch
   opens 407, 516 and 321 ns after enable at tt, slow and fast), so the loop
   settles in start-up time. The resistor is in whenever the timer is charged,
   and a deck enabled from its operating point starts that way, so vtail holds
   its preset and is a held node like filt and ref. The settling runs clear the
   timer and settle through the short. With the loop closed, the tail path
   puts 0.309 ps rms on the oscillator at tt and 0.186 ps at slow from
   10 kHz to 100 MHz through the built loop, 0.029 and 0.021 ps of it above
   5 MHz (make tail-noise on commit 828d0e2, schematic, before the set point
   moved to rhigh; unity amplitude-loop gain at 224 and 89 kHz, frequency
   against vtail -1.733 and -0.911 GHz/V). The first figure of this entry,
   0.217 ps, was made through the first cut's planned loop and without the
   tail device (see "Tail-path estimate on the planned loop").

Band 31 at the end of the loop's range at slow
   With eight base units the amplifier was cut off at slow in band 31 (filt
   29 mV under ref, vtail 0.622 V, amplitude 0.617 V against 0.675 V in
   band 0), and the band 31 preset missed its settled frequency by 25.6 MHz
   in the whole run of 3e409e5. The base has twelve units and the take-back
   mirror six, so the held node sits 13.8 mV under ref at slow in band 31 and
   13.6 mV over it at fast in band 0, the two ends of the amplifier's range
   (amplitude 0.657 and 0.579 V).

Presets with a held tail gate
   With vtail held on the 4 pF, a short deck's frequency follows the vtail
   preset, and the presets reproduce the settled runs within 0.76 MHz at tt,
   slow and fast (bands 0 and 31, slow missed by 25.6 MHz before). The settling
   runs are 300 ns long, because band 31 at slow still moved 0.6 % between
   150 and 200 ns (0.6612 then 0.6575 V).

Restart pulled down by the rectifier's standby state
   In standby the tank sits at vdd and rect follows it up to about 0.8 V.
   When the hold switch closed on enable, rrec charged filt from there, the
   loop took vtail from 0.49 to 0.41 V through the bypass switch, and the
   amplitude fell to 0.28 V (tt), so the restart still moved 14.4 MHz at
   60 ns. The hold switch and the bypass switch now close about 15 ns after
   enable (330 kOhm into 65 fF and a nor with enb), once the oscillator has
   pulled rect back down. Both still open at once on standby.

Base current ahead of the amplifier on a restart
   With the bypass closed on enable, the base current came back within 4 ns
   and the take-back only after about 10 ns, so the excess charged the tail
   capacitor and the amplitude overshot to 0.79 V at fast before ringing.
   Closing the bypass with the hold switch, after the amplifier is up,
   removes the kick.

Tail channel charge at standby
   When the oscillator's tail source floats in standby, the tail device gives
   its channel charge back to the 4 pF, and vtail rises by about 18 mV (fast).
   The restart takes that charge again, so a restart preset with the running
   vtail started 31 mV low. The model bench presets the restart from a deck
   that runs for 10 ns from the cold start's end, enters standby and measures
   the held nodes 30 ns later.

Cold start waiting for C2
   Left at the operating point with the oscillator off, filt floats at 0 V
   while ref follows the tank to about 0.7 V, so C2 starts 0.7 V off and the
   loop sat at full current (0.8 to 0.9 V amplitude) for about 200 ns while
   rrec charged it. The cold start at tt settled at 314 ns against the
   search's 312 ns wait, and at slow at 348 ns. A cold start now begins with
   the loop's capacitors empty, as at power-up, and settles within 4 MHz at
   207, 199 and 174 ns (tt, slow, fast).

Frequency step when the bypass opens
   The switch's residual charge steps the amplitude by up to 1.2 % (fast),
   which moves the frequency by -1.34, -0.71 and -2.58 MHz at tt, slow and
   fast, inside the search's half count of 4.0 MHz. The step decays through
   the 30 kHz pole over microseconds. On a restart the switch opens after the
   relock, where the worst of these steps gives at most 6.15, 3.42 and 11.70 ps of phase
   error in the linear loop, against the lock's 20 ps. The model bench checks
   both.

Slow and cold crossing with the tail-gate filter (open)
   At slow devices, 1.14 V and -40 °C the loop is inside its range in both
   end bands (settling runs of 300 ns from the common start): in band 0 the
   held node sits 8 mV over ref at 0.468 V of amplitude, so the low amplitude
   there is the PTAT set point and not the loop's reach. In band 31 the loop
   rings through the bypass, 0.39 to 0.55 V with a period near 90 ns, and
   has not settled at 300 ns, so the cold start at this crossing would not
   settle before the search's wait.

Restart settles after its first-order fit
   From the standby presets the oscillator runs within about 1 ns, and the
   first-order fit takes that start (tt: -75.1 MHz, 0.09 ns). A slower bump
   of about 12 MHz follows once the bypass closes, because the standby deck's
   10 ns run leaves the difference across C2 about 10 mV off its settled
   value. So the fit leaves 8.6 to 21.5 MHz of residual, and the frequency is
   within 4 MHz 70, 76 and 78 ns after enable (tt, slow, fast). That is before div16 and
   the detector are released, 128 ns after enable, so the model keeps the fit
   and the restart run is 120 ns long.

Local gain above the window raises the bandwidth
   With the three-segment varactor the local gain at the lock voltages is
   139 to 184 MHz/V at tt, and the pulsed pump gain 0.43 to 0.57 fC/ps is 8
   to 30 % above the static current and rises with vctrl. The model bench
   then gives 6.20 to 8.18 MHz at tt, past the 7 MHz of bandwidth_high at
   256.25 MHz (band 7, 182.6 MHz/V).

Loop gain cut to six pump units
   Icp times R1 was 5.2 V with 13 pump units (400 uA), so every band sat at
   5.2 to 8.3 MHz although the spread over bands and corners (1.59:1,
   schematic estimates from signoff sim runs of the pump bench and from the
   model bench's filter fit and tuning decks at each corner, run outside CI)
   fitted the 7:3 window. The model bench then gave 3.69 to 5.49 MHz and at
   most 1.19 dB over all corners (signoff sim runs at tt, slow and fast on
   commit 0e997c6, model on schematic parameters). The pump has 6 units a side (184 uA at tt),
   R1 is 20.2 kohm in three 26 um segments of the reference resistor's width,
   so Icp times R1 is 3.7 V and still tracks over process, and C1 is 20.4 pF.
   With 6 units the zero-charge phase moved about -5 ps at every corner,
   because about 2 fC of the net charge at zero phase does not scale with the
   unit count; the down switches are 22.8 um against 16.62 um on the up side
   to centre it again. Keeping the 36 um switches of 13 units gave -12 ps at
   0.3 V. R1 times C1 of 0.6 us at slow had lengthened the cold start's
   settling tail, which the 20.4 pF C1 shortens again.

Lock detector fooled by count quantisation
   A loop stuck 10 MHz off is 1.28 counts off, and its windows read 1025,
   1026, 1025, 1025, so three windows in a row within ±1 count came up often
   and two outside never did: the planned rule declared lock and never loss.
   The lock detector also requires two consecutive windows to sum within the
   tolerance of 2048, which a loop 10 MHz off never meets (logic bench case
   stuck_10mhz).

Loss of lock a cycle late
   The loss pulse was registered, so the sticky bit set one edge after locked
   fell, and a STATUS read on that edge showed locked low with loss clear.
   The loss event now comes straight from the window decision.

Manual band lost while disabled
   A band written with manual band set while disabled was overwritten by the
   disable branch. It now reloads 11111 only when manual band is off.

First feedback edge a div2q period late
   With the tail-gate amplitude loop the transistor run at tt took its first
   feedback edge 247 ps later than the gain run predicted, although the tank's
   edges after the release agreed within 2 ps. div16's release fell within a
   few ps of a div2q edge, so it counted one div2q period more than in the
   gain run, the first phase error was 350 ps against the placed 100 ps, and
   step_agreement_pct read 24.7 %. The loop bench now finds the first feedback
   edge of its own run, and when it is more than 20 ps from the prediction it
   moves the reference by that much and runs once more.

Bench CPU
   Every deck saves only the vectors it reads, which left every printed figure
   of the loop, model and power benches the same to the last byte and cut the
   vco bench's band decks by about 15 %. The band decks carry the ripple
   counter's first eight stages, cut from circuits/ripple.spice at run time,
   since a window counts under 32 and the upper stages never toggle; that moved
   band frequencies by at most 0.10 MHz (one time step) and left every window
   count the same. The vco bench took 2435 CPU seconds at tt against 3435, and
   the loop bench 862 against 1166 (signoff sim runs at tt before the
   amplitude loop and pump changes, on a loaded machine). The tail-gate
   amplitude loop then lengthened the model bench's cold start to 650 ns and
   the band presets' settling runs to 300 ns, which took most of that back.


Operating point lost in band decks
   With vtail preset as a held node, the operating point of some band decks
   failed (band 4 at tt, band 2 at slow in signoff sim runs of the vco bench;
   band 9 at tt and band 2 at fast in the clean-clone run of 50f7bf0, which was
   stopped there). ngspice reported a singular matrix at nodes of div16, which
   is held in reset, and at an internal node of div2q's bias resistor, and gmin
   and source stepping both failed with KLU. A 1 Tohm shunt on every node
   mended the first two but not the others. The band and fixed-point decks now
   carry the shunt and a 10 pS gmin, and a deck whose operating point still
   fails runs once more with the default solver. Both remedies, tried on the
   failing decks, moved the band frequency by under 0.02 MHz. In the
   clean-clone run of c422b37 band 5 at fast then failed with the 10 pS gmin
   and again without KLU, although it converges with KLU alone or with the
   shunt alone. Which setting converges differs from deck to deck, so each
   deck now tries four in turn (the entry "Operating point at fast" below).


Sign-off time
-------------

The clean-clone run of commit bba15e7 took 125 minutes against CI's stop at
120, most of it in the vco bench (75 to 81 minutes a corner) and in the
planted pump fault, which ran the whole model bench twice. The entries below
are the changes that brought the run inside its time, and the ones measured
and not taken. Their figures come from signoff sim runs of single benches,
outside CI, on a machine that ran other simulations beside them, except
where an entry names the whole run. doc/bench_times.rst gives each bench's
time in the whole run.

Decks one after another
   Every bench ran its decks in turn, so the wall time of a bench was its CPU
   time. The vco bench runs its 32 band decks and 24 gain decks, the two
   settled band ends, the model bench's cold start, pump and tuning decks,
   the pump's vctrl points and the loop bench's transistor run, settling run
   and zero-charge decks in a pool of worker processes (benches/pool.py), each
   deck in a run folder of its own with one ngspice thread. The pool takes a
   third of the cores, rounded up, since signoff runs a bench's three corners
   side by side, so on two cores it runs one deck at a time. The vco bench at
   tt took 38 minutes of wall in two workers for 69 CPU minutes in a signoff
   sim run. With the third rounded up, the vco bench has three workers on
   eight cores, which keeps the cores busy once the shorter benches have
   ended; in the whole run of 7cfb7ee it took 39.0 to 41.5 minutes of wall
   for 57.0 to 61.8 CPU minutes a corner.

Loop corners held back by signoff
   signoff runs one bench corner a core, so on eight cores the eleven runs
   started as eight, and the loop bench at slow and fast waited for the
   first of them to end (seen with stand-in benches that record their start).
   With the pools a loop corner that starts late ends last. make signoff runs
   signoff with -j 24, so that every bench and corner starts at once and the
   machine shares the cores out.

Operating point at fast
   In the first pooled run at fast, 8 of 32 band decks lost their operating
   point with the shunt alone: gmin and source stepping failed, ngspice went
   on from its transient op, and the bench refused the run at its end. Short
   decks of the same presets found an operating point in every band with one
   of the four settings, but no one setting served all: bands 5, 11 and 21
   failed with the 10 pS gmin, bands 2, 11, 14, 21, 25, 28, 30 and 31 with
   the shunt alone, and 11 and 21 converged with KLU alone. Each deck now tries KLU with the shunt and gmin, KLU with the
   shunt, KLU alone and the default solver in turn, and logs each try. The
   first is the setting every earlier figure came from, and it runs the band
   deck 7 % faster than the shunt alone (85 against 91 CPU seconds, band 16
   at tt). A run whose source stepping fails is stopped there, because
   ngspice would otherwise simulate the whole deck from its transient op,
   about 100 CPU seconds, before the bench refused it.

Pump fault on the whole model bench
   The planted pump fault ran the whole model bench at tt, 650 ns of cold
   start included, once on a clean copy and once on the patched one, 22
   minutes each. It now runs the model bench's dynamics alone at tt
   (benches/model.py dynamics): the filter, held nodes from a 40 ns core run
   with the tail-gate resistor shorted, the tuning of the bands used and the
   pulsed pump. signoff sim judges it against the specification's dynamics
   rows through tests/faults/dynamics.toml, whose corner and rows a unit test
   holds equal to the locked ones. On a clean copy a signoff sim run of it
   took 2.2 minutes of wall and 6 CPU minutes in four workers and gave
   5.29 MHz at most, and on the patched copy 8.10 MHz (bandwidth_high
   missed, exit 1), both from the model on schematic parameters.

First feedback edge placed by a short run
   The loop bench reran its 45 ns transistor run whenever the first feedback
   edge slipped a div2q period from the gain run's prediction, which it did at
   tt (+249.5 ps), about 11 CPU minutes. The bench now runs the same deck,
   without a reference edge, to 1 ns past the predicted edge, places the
   reference from it, and runs the ten cycles once. lock_error_ps is the same
   at tt (6.987 ps) and step_agreement_pct moved from 11.13 to 11.15 %,
   because the reference now follows the slip of the short run.

First feedback edge found only when it slips
   The loop bench ran a short deck of the transistor run without a reference
   edge before every transistor run, to find the first feedback edge. The
   transistor run now goes first with the reference where the gain run puts
   it, and only when its first feedback edge lies more than 20 ps from there
   does the short deck run, as before, and the transistor run again with the
   reference moved. At tt the edge did not slip, every figure and the phase
   errors were the same to the last digit (lock_error 5.275 ps,
   step_agreement 13.45 %), and the transistor step took 352 against 432 CPU
   seconds (signoff sim loop at tt, commits b07f2a6 and 988e480). A slip now
   costs one transistor run more, about 350 CPU seconds. The long-loop runs
   keep the short deck first, because a repeat of 100 cycles would cost far
   more.

Cold start past the switch opening
   The model bench's cold start ran 650 ns at every corner, although the
   tail-gate switch opens 407, 516 and 321 ns after enable (tt, slow, fast)
   and the frequency step of the opening peaks 25 ns later. A run of the same
   deck with the oscillator kept off (3 CPU seconds) finds the opening, and
   the cold start ends 100 ns after it. Pausing the transient at the opening
   instead changed the numerical history of the run and moved single
   frequency points by up to 0.5 MHz, which took the switch step from -1.34
   to -1.83 MHz at tt, so that was not kept. The held nodes that the tuning
   and standby decks start from now come from the end of the shorter run,
   0.2 mV from before, which moved the bands' tables by up to 0.8 MHz. At tt
   the model rows (model on schematic parameters) moved by 0.25 % at most, at slow they agree with the run
   of c422b37 to its printed digits, and at fast cold_start
   went from 2.641 to 2.940 us at 248 MHz (relock 0.533 to 0.529 us): the
   lock there now takes one more count window (0.26 us), so this figure
   moves in whole windows with small changes of the tables.

Settling runs that end once settled
   The vco bench's two settling runs ran 300 ns each, about 8 CPU minutes,
   although the amplitude at tt has settled by 160 to 200 ns. Each run now
   ends at 200 or 250 ns when the tank's peak has moved less than 0.5 % over
   the last 40 ns there, the test the bench already made at the end of the
   run, and runs to 300 ns otherwise. At slow both band ends stopped at
   250 ns. The presets are trimmed to the frequency at the earlier end, which
   moved band 0's fast end at tt by 0.8 MHz (range_high 8.5919 to
   8.5927 GHz, least overlap 107.21 to 107.07 %, whole run of 7cfb7ee against
   a signoff sim run of bba15e7). At slow the range figures agree with the
   run of c422b37 to its printed digits, and its divider errors went from 32
   to 31, 21 of them first windows that read low and 10 second windows that
   read 0 to 10.

Coarser time step in the band decks
   A largest step of 5 or 10 ps in place of 2.5 ps left the band deck's CPU
   time the same (104, 104 and 111 CPU seconds, band 16 at tt), because the
   truncation error holds the step near 2.2 ps, and it moved the frequency by
   8.7 MHz. A looser truncation or relative tolerance (trtol 14 or 20, reltol
   2e-3) saved 10 to 15 % and moved the frequency by 1.7 to 2.3 MHz. Every
   window count and feedback period was unchanged in these decks, but the
   band decks also give the range, so none of these was taken.

Range from core decks
   Short decks of the oscillator with div2q as its load, at a fixed vctrl,
   would give the range without div16 and the counter. At band 16 and tt a
   3.7 ns deck read 16 and 6 MHz below the band deck's figures at 0.3 and
   0.9 V, from the start transient, and a 9 ns deck (49 CPU seconds for both ends) agreed
   within 0.2 MHz at 0.9 V but read 9.7 MHz low at 0.3 V. Range from 9 ns
   decks would add about 26 CPU minutes a corner to the band decks, which
   must run anyway for the divider check, so the range still comes from the
   band decks. The band deck measures the slow end 3 ns after vctrl steps
   down, and which of the two decks has settled at 0.3 V was not run down
   here. That end sets range_low and the overlap, both far inside their
   limits.

Counter cut to six stages
   The band decks carried the counter's first eight stages. Window counts
   stay under 32, so stages x5 to x7 never toggle, and only x5 is needed as
   the load of x4. With six stages every window count and frequency was
   unchanged to the printed digit, and a band deck took 81 against 89 CPU
   seconds (two decks run side by side).

CPU time follows the machine's load
   The same band deck took 63 to 100 CPU seconds depending on how many other
   simulations ran beside it, so the CPU figures in this section and in the
   bench times are of the load they name. The whole run keeps the machine
   full, and its figures are the ones to budget with.

Where a band deck's time goes
   A band deck at tt (band 0, 13.36 ns) took 6304 accepted and 432
   rejected time points and 21492 transient iterations on 2184 equations,
   with 43.4 of its 47.6 analysis seconds in loading the devices, 1.9 in
   factoring and 0.6 in solving. At slow (band 5, 14.1 ns) it took 6310
   and 341 points, 21832 iterations and 52.2 of 57.0 s in loading. The
   operating point's gmin stepping took 587 and 975 iterations, 2.7 and
   4.3 % of the deck. Over the first 5 ns at tt the whole deck took 19.0 s,
   10.5 s without the counter, 7.0 s without div16, the dummy loads and the
   counter, and 4.2 s with div2q's inputs as capacitance, at about the same
   iterations each. So the counter is about 45 % of a band deck, div16 and
   the dummies 18 %, div2q 15 % and the oscillator with its bias and
   amplitude loop 22 %. Each device costs about the same, in every step,
   whether it switches or not (hand runs of commit b07f2a6, ngspice rusage).

Time step held by the varactor model
   The oscillator alone with a 10 ps largest step still took 2479 points in
   5 ns, and 530 with its varactors on the kit's quasi-static model (rfmode=0
   in a scratch copy of the oscillator). The non-quasi-static varactor model
   therefore holds every deck with the oscillator near 2.1 ps, under the
   2.5 ps cap. A whole band deck with the quasi-static varactors ran at the
   cap with no rejected point and 17470 iterations against 21492. The
   varactor model is the oscillator's own choice and moves its frequencies,
   so it was not changed here.

What the band deck reads
   Nothing in a band deck runs unread. The fast end's frequency is averaged
   from 1 ns to the vctrl step, the slow end's from 3 ns after the step to
   the end, and the counter's sequence (the first window at 6.0 ns, 1.2 ns
   of window, 1.2 ns to the read, 1.3 ns of clear, 1.6 ns of window and
   1.3 ns to the read) sets the end at 12.9 ns at tt, while the third
   feedback fall sets it at slow. Shortening either average moves the range.
   At band 0 and tt, starting the fast end's average at 1.5 ns in place of
   1 ns moved it by -0.53 MHz, because the average takes in the start
   transient. Ending the run at the read or at the third fall, without the
   200 steps after it, would save 0.42 ns (3 %) but moves every slow end by
   +0.03 to +0.07 MHz, range_low from 7.3643 to 7.3644 GHz and the least
   overlap from 107.58 to 107.41 % (computed from the tables of the tt run of
   b07f2a6), so it was not taken. The settling runs end at 200 ns by their
   own check and their end sets the presets that the band frequencies follow
   (entry "Settling runs that end once settled"), and the gain decks are
   1.5 CPU minutes, so neither was changed.

Counter cut to four stages (not committed)
   The band decks' window counts stay at 7 or less (about 6.9 quadrature
   cycles in the 1.6 ns window at fast's top band, from its range), so no
   stage above x2 toggles and x3 can stay as its load, with a read of 8 or
   more refused. With the cut at four stages (COUNTED_BITS = 4 and the
   refusal at 1 << (COUNTED_BITS - 1), on a scratch copy of b07f2a6) every
   window count and divider error was as before at tt and slow, and every
   band frequency within 0.019 MHz. range_low, range_high and the gain rows
   printed the same, and the least overlap moved across a rounding step
   (107.582 to 107.594 % at tt, 70.791 to 70.796 % at slow). The band decks
   took 1454 against 1532 CPU seconds at tt and 1564 against 1812 at slow
   (signoff sim vco, one worker each). The cut lies in the short counter's
   code and tests, which the second counter changes, so it is left for the
   merge. Counter B will add its latch, gate and stages to every band deck,
   and since the divide check reads counter A alone, B's stages past its
   first and the load of that one are not needed there.

Pump, varactor bias and amplitude loop at the corners
-----------------------------------------------------

Four budgets of the second cut were still missed after two attempts each:
the pump's zero-charge phase near the ends of vctrl, the standby leakage at
the fast, hot, low-supply crossing, the local tuning gain window, and the
amplitude loop at slow devices, 1.14 V and -40 °C. The entries below are
the third attempts. Their figures are schematic, from signoff sim runs of
single benches (pump, vco, model) at the corner named and from hand decks
outside the repository, each variant simulated in turn.

Switches on vctrl behind a fixed cascode
   With small switches straight on vctrl and dump and the cascodes moved
   next to the sources, the switch node followed vctrl, so the switching
   point moved with it. The zero-charge phase ran from -4.8 to +65.6 ps at
   slow and kept its slope with an ideal dump source, although the pump's
   share of the crossing leakage fell to 0.48 nA. The switches went back
   next to the sources.

Cascodes as switches
   Gating the cascodes between their bias and the rail kept the sources'
   drains still, but the gates settled too slowly for pulses of 120 to
   240 ps, so the up side delivered about half its charge and the offset
   reached +46 ps at tt. The cascodes kept their fixed gates.

Pump offset near the rails at 1.14 V, mended
   Near either end of vctrl the cascode on vctrl rests at vctrl between
   pulses, so its source swings less when the switch closes than at
   mid-range. With an ideal dump source the offset was still +22.7 ps at
   slow and 0.9 V, so the dump buffer accounts for only about 9 ps of it.
   A follower from vctrl (xtrk) now lifts vbp above about 0.7 V, and a
   follower in its own well (xtrkc) lowers vbc below about 0.45 V. The
   offset is -3.7 to +4.5 ps over 0.3 to 0.9 V at tt, slow and fast (doc
   pump check). Both load vctrl with their gates only, about 0.1 to 0.2 pF
   beside C2's 0.9 pF, and both are off in standby.

Pump bias stuck off after standby
   vbp was pulled down only by a mirror of nbias, and nbias needs vbp low
   before it carries current, so with en raised from a standby operating
   point the pump delivered 2 to 64 nA after 400 ns at tt, slow and fast.
   The benches never showed it, because they bias the pump from its
   operating point. A small share of the vbp branch (xnvs) now comes from
   the V-I stage, and in hand decks the pump reaches 98 % of its current 36
   to 70 ns after en at vctrl 0.3, 0.6 and 0.9 V. No bench runs a standby
   release of the pump on transistors yet (release_retiming).

Narrower up cascode against standby leakage
   The pump's share of the crossing leakage is the drain junction of the up
   cascode on vctrl (3.1 of 3.3 nA at 0.3 V), which scales with its width
   and not with its finger count. At 60 and 90 um against 120 it fell to
   about 1.5 and 2.2 nA, but the offset at the top of the range left ±5 ps
   (+12 ps at slow, -5.8 ps at tt), so the 120 um cascode was kept.

Varactor gates tunnelling in standby
   In standby the segment divider stopped and every varactor gate rose to
   vdd through its 5 kOhm resistor, so 0.84 V stood across the oxide with
   vctrl at 0.3 V. Tunnelling from gate to channel fed 4.8 nA into vctrl with
   fast devices at 105 °C and 1.14 V, falling to 0.06 nA at 0.75 V, and the
   bulk current was only pA. A PMOS switch now feeds the divider chain and
   the high segment, and in standby two rhigh resistors hold every gate near
   0.62 vdd, which leaves 0.13 nA from the varactors. With the pump above, the
   crossing leakage is 3.14 nA at 0.3 V, 2.7 to 3.3 mV in 20 us against 5
   (doc pump check). Running, the gates move by under 0.5 mV and the band
   frequencies by under 0.06 MHz (108 fixed-vctrl decks at bands 0, 16 and
   31 at tt, slow and fast). After a restart the middle and low gates settle
   in 25 to 30 ns instead of 51 to 57 ns.

Band-switched varactor units (open)
   Units switched by band3 and band4 (0.1 and 0.2 of the varactor, gates
   switched between the segment bias and vss, where their capacitance is
   flat over vctrl), with the fixed varactor cut to 0.77, brought bands 0
   and 31 together at tt (144 to 183 and 124 to 161 MHz/V). Slow still fell
   to 70 MHz/V at 0.85 V in band 31 and fast reached 204 MHz/V in band 16,
   against 105 to 175. The segment biases follow vdd, so the high
   segment's step sits at 0.67 V at slow and 0.82 V at fast, and even with
   the biases held at slow's levels the gain spanned 70 to 198 MHz/V. A fit
   of ten single-segment gain profiles in band 16 gave at best 1.62:1 across
   the corners against the 1.67:1 that the window allows, before any spread
   between bands, and a design built on that fit read 58 to 173 MHz/V. The
   units were not taken. The window needs a tuning element whose step and
   gain hold across supply and corner, and stays in the pending list.

Ringing through the bypass at slow and cold
   At slow devices, 1.14 V and -40 °C both halves of the bypass switch have
   little gate drive at vtail, so it measures 2.6 to 7.7 kOhm between 0.5
   and 0.6 V against about 1 kOhm at tt, and with the 4 pF it puts a pole
   near 5 MHz inside the loop while the bypass is closed. Band 31 rang
   between 0.39 and 0.55 V, and a switch ten times wider still rang for
   about 150 ns, so the loop also lacked phase margin. A 20 kOhm rppd in
   series with C2 adds a zero near 8 MHz. At slow and cold band 31 now
   settles within 1 % in 83 ns and band 0 in 57 ns, against no settling in
   300 ns, and at tt, slow and fast the settling runs take 23 to 95 ns
   against 80 to 141. In the model bench the cold start settles within
   4 MHz at 125, 211 and 95 ns (tt, slow, fast), against 207, 199 and 172.
   The tracking loop keeps its 224 kHz crossing at tt.

Band 31 preset at slow and cold (open)
   With the loop settled, the band 31 preset at slow devices, 1.14 V and
   -40 °C misses its settled run by -14.43 MHz against the vco bench's 5. The
   short deck measures from 2 ns, but at this crossing the oscillator needs
   about 5.5 ns after the kick to build its amplitude, and its frequency
   rises by about 150 MHz meanwhile, so a short deck started from the
   settled values reads 26.7 MHz low and the trim cannot recover it. Over
   its last 0.5 ns that deck runs within 0.7 MHz of the settled run. A later
   measuring window in the short decks would change the presets at every
   corner, so it was not taken here, and the crossing stays in the pending
   list.

Count window and controller repairs
-----------------------------------

These entries come from block decks and single-bench runs made while the
count window, the window comparator, the amplitude loop's bypass and the
pump's bias enable were reworked (schematic). The ripple counter's entries
give the ripple check's one-window decks unless they say otherwise.

Dip on the retimed mark clocked the toggle
   The first mark flop had a 0.6 um precharged stage and a 1 um output
   stack, so at every rising clkb with mark low its output dipped to 0.2 V
   before the precharged node discharged, and the toggle behind it changed
   state every cycle. The precharged stage is now 2 um against the 1 um
   output stack, with a 1 um pull-up that restores the output within the
   cycle.

Toggle settling at the latch's closing edge
   A toggle clocked by the retimed mark settles 95 to 275 ps after the flop's
   clock edge, from fast to slow, which is up to a whole period at 4.2 GHz. A
   window latch on clkb itself therefore closed while the toggle was still
   moving at some corner and frequency, and at tt and 4.0 GHz open rose,
   fell and rose again at the window's start. The latch and the nand were
   moved to clkb delayed by inverters (clock_late), which moves their edge by
   about as much as the mark's path, so open changes only while gclk is held
   low.

Delay line that lost its duty cycle at slow
   Inverters with stacked devices, chosen to track the TSPC stages, gave
   clock_late pulses of 29 ps at slow and the counter counted 1 in a window of
   8. With a small first inverter the delayed clock swung only 0.16 to
   1.04 V at slow in the vco bench's band decks, the latch's first stage took
   more than a half cycle to rise, and open dipped to 0.84 V before it closed
   a cycle late. Both inverters are now balanced 2:1 and sized for full
   swing.

Divide check read the count while it rippled
   In the vco bench at slow, the second window's count was read at 12.9 ns
   while its carry was still rippling (count3 of band 11 settled at
   13.02 ns), which gave the reads of 0 and 1, and the first window opened at
   3.6 ns, before ck90 ran steadily (its duty cycle was 56 % at 4.6 ns),
   which gave the low first windows. The windows are now 6.0 to 7.2 ns and
   10.0 to 11.6 ns, each read at least 1.2 ns after its stop mark. In a run
   of the vco bench at slow stopped after 24 of its 32 band decks, none of
   those decks had a divider error.

Short marks and a carry read in the ripple check
   With 4-period windows and 0.6 ns marks, mark stayed low for less than two
   periods at slow and 3.58 GHz, the toggle's master had not settled when
   the stop mark came, and every other mark was missed. The check now uses
   6-period windows and 0.4 ns marks. Its first sweep also read one window's
   count just as a carry ran from bit 5 into bit 6, so the window seemed to
   count 4036. Each count is now read as the next window opens, 1.8 ns or
   more after the last one closed.

Window a period long at slow near the decision point
   With one mark flop, the ripple check at slow counted 7 for 6-period
   windows at 2 of 56 phases at 3.58 GHz, 6 of 51 at 4.00 GHz and 3 of 48
   at 4.21 GHz, all just ahead of the flop's decision point, where the flop
   resolves up to 70 ps late. The late decision and the toggle's slow closing
   edge together reached the window latch after clock_late had risen, and the
   window closed a cycle late. A second TSPC flop on the same clkb edge now
   takes the first one's decision a cycle later, so the toggle moves at the
   same time after clkb at every phase.

Closing edge raced round the toggle loop
   With the second flop in front of the pass-gate toggle, slow 4.21 GHz
   counted 7 at every phase tried, because the toggle's closing edge came
   303 ps after clkb against 208 ps for its opening edge. markedb falls one
   inverter ahead of marked, and in that time the master's and the slave's
   p-channel pass gates conducted together, so the new state ran back into the
   master and slowed the slave. Stronger master and slave devices made this
   worse, and the toggle then missed the stop mark altogether. The toggle is
   now built of clocked inverters, and the slave's pull-up is clocked by
   marked_late, one inverter after marked.

Master not settled between stretched marks
   The mark flops' first stages (0.4 um p-channel pairs) took several cycles
   to release after mark fell, so at slow 4.21 GHz marked stayed high for
   1.2 ns of each 1.43 ns window in the ripple check. The clocked-inverter
   master then sat at mid-supply when the stop mark came, and the closing
   edge was 100 ps late. Both flops' first stages are now 1 um p-channel
   pairs with a 0.5 um n-channel device.

Clock buffer overloaded by the second flop
   With both mark flops and the delay line on the clk pin's own inverter,
   clkb edges slowed at slow 4.21 GHz, clock_late swung only down to 0.3 to
   0.4 V, gclk lost pulses and windows of 6 counted 2 to 4. The pin inverter
   keeps its size, because ck90 must carry the load of one tspc clk pin, and
   two larger inverters now drive clkb.

Latch passed the closing edge a cycle late at slow
   With two inverters in the delay line, the toggle's closing edge at slow
   reached the latch as it closed, and every window tried at 4.00 and 4.21
   GHz counted 7. Four inverters moved both toggle edges into clock_late's
   high half at every corner, but at slow 4.21 GHz open then fell 36 ps after
   clock_late rose, which the check flags as a retimed window of 6.40
   periods. The latch's first stage and open's pull-down were doubled and the
   last delay inverters made stronger, so the latch passes the closing edge
   about 95 ps after clock_late falls and open falls 22 ps ahead of its rise.

Relock window flagged by the window comparator
   After a standby release the first phase error drives vctrl about 170 mV
   past its lock voltage for a few cycles (0.738 to 0.909 V in the logic
   bench). A comparator level checked throughout the window marked that
   window bad, and lock came two windows late. Lock now uses the
   synchronised comparator level only when each window is judged, while a
   low level in lock still sets loss at once.

First relock window reads two high
   At 244 MHz on the tt parameters of the model bench, the first window after
   a release read 1026 and the next 1023. The release's phase step of about
   one ck90 period fell at a gate phase near a count edge. Judged alone, the
   first window failed and relock took 1.344 us. The first window after a
   relock release now only sets the previous error and is judged through its
   pair with the second, so relock is declared 0.755 us after the write at
   243.75 MHz.

Comparator crowbar in standby
   With en low the high comparator's first-stage output floated low, so its
   second stage conducted into the pull-down that holds its output, and the
   window comparator drew 11.4 uA at tt. That output is now pulled up while
   en is low.

Tap switches kicked vctrl
   The two switches that pick a threshold's tap change state at different
   instants, and their charge moved the reference tap by 47 mV for a few
   ns. Through the input pair's common source this put spikes of 56 to
   92 uV, about 1 ns long, on vctrl at each decision (tt, 1 ns steps). A
   0.4 pF MIM capacitor on each reference tap brings the peak to 3 to 7 uV
   and the net step to about 1 uV at every corner.

Standby leakage of long nmos devices
   Off, a 2 um long sg13_lv nmos leaks about 15 nA per um of width at fast
   devices and 105 C with 1.2 V on its drain, against 3.5 nA at minimum
   length, while pmos devices leak less the longer they are. The window
   comparator's first standby states held the supply across several long
   nmos devices and drew 110 nA at fast devices, 105 C and 1.14 V. No long
   nmos device now holds drain voltage in standby, the high comparator's
   tail has a short switch below it, and the logic pmos devices are 0.3 um
   long. The figure there is now 16.7 nA.

Operating point with floating standby nodes
   At slow devices and -40 C the window comparator's transient operating
   point with en low failed every stepping method once reltol was 1e-4.
   Pulling the low comparator's common source and output down made it
   converge, but each en edge then moved vctrl by 0.2 to 1.1 mV, because the
   input device went between weak inversion and cut-off. The pull-downs were
   removed, and the comparator's bench starts with en high and enters
   standby during the run.

Output blanking broke the whole-PLL operating point
   A stage that held vwin low for about 130 ns after en, from a 0.1 pF node
   charged by the bias, made source stepping fail in the loop bench's
   whole-PLL decks at tt. Without it every whole-PLL deck of the loop and
   power benches converges. With vctrl just above the upper threshold, vwin
   can therefore read high for up to about 300 ns after en rises (hand
   decks). A false level only ever reads as inside the window, and the
   controller does not use vwin before the first window after a release
   ends, 26 clk cycles (over 400 ns) after vco_en.

Switch-node pulls with the bias up
   With the pump's bias on bias_en and its standby pulls still on en, vctrl
   moved +37 mV at 0.3 V and -44 mV at 0.9 V during the 128 ns release at tt.
   Once the bias was up, the node held near mid-supply fed vctrl through its
   cascode near either end of the range. The pulls now follow bias_en, and
   the pump's own en pin was removed, since the detector's reset keeps both
   switches off until the release.

Slow bias start at slow
   From bias_en the pump took up to 123.5 ns at slow to come within 2 %,
   against the 125 ns of the release cycles. vbp fell only through the small
   share xnvs takes from the V-I stage. xnvs was doubled and xnvp narrowed to
   hold vbp's current, which gives 74.5 to 98.5 ns.

Follower well on vctrl (open)
   vctrl is still 3.9 to 8.8 mV high at the release (release run). xtrkc's
   well steps from 0 to about 0.6 V with vbc under a wide gate on vctrl, and
   at slow and 0.45 V it gives 8.7 mV of the shift against 1.7 mV without it.
   Holding the well at mid-supply in standby cut the share left on C1 to
   2.3 mV at every corner, but the pump's currents then drifted and rippled
   by 1 to 3 % for hundreds of ns, so that change was not taken.

Bypass opened on the last band switch
   The controller drops aac_fast on the sixth window's clear, the same edge
   that sets the sixth band. With the bypass opening at once, vtail kept the
   fifth band's value and the 30 kHz path had to carry the new band's
   amplitude change. At tt the sixth window read 0.26 count low and the step
   gave 17.5 ps of phase error in lock. The switch gate now follows fast
   through 100 kOhm and 0.4 pF, so the bypass opens 23 to 38 ns later, after
   the band switch has settled through it.

Opening step at slow (open)
   At slow the frequency difference after the opening grows from -1.6 to
   -2.1 MHz over the sixth window instead of decaying, so the fitted time
   constant ends at its 1 ms bound. Both budgets are still met (0.21 count
   and 16.0 ps). The deck that keeps the bypass closed is cut 60 ns after
   the band switch and may not have settled at slow.

Restart opening after the release (open)
   At slow the delayed bypass opens 131 ns after a restart from standby,
   3 ns after div16 and the detector are released at 128 ns.

Opening step fit and track noise
   Fitted from 2 ns after the opening, the step's time constant ran to its
   bound, because the step builds over about 15 ns, so the fit starts 10 ns
   after the switch opens. The 2 ns frequency track also carries about
   0.5 MHz of edge-timing noise, which turned a -0.3 MHz shift into a
   +1.6 MHz step at tt, so the track is smoothed over four points.

Band edges lost in the search deck
   Four-digit pwl times put the 50 ps band edges of the 2 us search deck at
   equal times. The deck now prints six digits.

Whole-PLL operating point with the two-flop window
   In the whole run of 52f7c86 the loop bench stopped at tt, because no
   stepping method found the operating point of its whole-PLL deck (dynamic
   and true gmin stepping and source stepping all failed). The counter's
   clocked-inverter toggle and its latch hold state, and with cnt_clr low
   the operating point had to settle them too. The same deck with cnt_clr
   held high until div16's release at 6 ns converges by dynamic gmin
   stepping, but with that change the frequency deck of the loop bench at tt
   and slow and the power bench's deck failed in the same way in the next
   whole run. Every whole-PLL deck now clears the counter through the
   operating point and carries a shunt on every node (rshunt). With 1 Tohm
   the next whole run still lost the loop bench's frequency deck at fast, so
   the shunt is 10 Gohm, which adds under 0.13 nA anywhere (under 0.1 uV on
   vctrl over the ten transistor cycles), and all five failing decks converge
   with it (hand runs of the decks from the three whole runs).

Loop response and drift after the search
----------------------------------------

These entries come from hand decks and single-bench runs (signoff sim)
made while the loop bench's start, the model's tuning and loading of vctrl,
the amplitude set point and the drift and long-loop benches were built
(schematic). Each entry names its decks and commits. The long-loop figures
are recorded in doc/long_loop.rst and the drift figures in doc/drift.rst.

Amplitude set point on rppd followed absolute temperature
   The set point is the injector's PTAT current through rref and the taps.
   The PTAT core's own resistor is rppd, so with rref and the taps on rppd the
   set point was a thermal voltage times a resistor ratio and rose with
   absolute temperature. Hand core decks (bias, amplitude loop, oscillator,
   div2q's inputs as load, band 16, vctrl 0.6 V, loop settled through the
   closed bypass, the corner libraries as signoff writes them with .temp
   changed) on commit dc62f3a gave a differential peak of 0.5251, 0.6342 and
   0.7348 V at -40, 27 and 105 °C at tt (-17.2/+15.9 %), 0.4536, 0.5674 and
   0.6842 V at ss, 1.14 V and wcs (-20.1/+20.6 %), and 0.5773, 0.6688 and
   0.7460 V at ff, 1.26 V and bcs (-13.7/+11.5 %). The frequency at that band
   and vctrl moved -168.6, -96.8 and -210.1 MHz from -40 to 105 °C at tt, ss
   and ff. Rref and the two taps are now rhigh, whose -2300 ppm/K roughly
   cancels the rise of the PTAT current. On commit 1772101 the same decks give
   0.5988, 0.6435 and 0.6634 V at tt (-6.9/+3.1 %), 0.5737, 0.6306 and
   0.6635 V at ss (-9.0/+5.2 %) and 0.5796, 0.6099 and 0.6148 V at ff
   (-5.0/+0.8 %), and the drift is -121.7, -93.2 and -128.0 MHz. Opening the
   bypass 80 ns into a preset deck steps the amplitude by -0.3 % at ss and
   105 °C and +0.3 % at ff and -40 °C, and it returns without ringing. Because
   rhigh spreads ±25 % over the resistor corners against ±10 % for rppd, the
   27 °C amplitude now moves with process (0.6306 V at ss against 0.5674 V
   before, 0.6099 V at ff against 0.6688 V). The amplitude is still 3 to 10 %
   higher at 105 °C than at -40 °C at every process, so a further CTAT share
   could centre it. The vco bench at tt on commit 1772101 (signoff sim) gave
   7.3643 to 8.5923 GHz, 107.58 % overlap and no divider errors.

Oscillator's own slow nodes left off by the kick
   The loop bench's start presets only the amplitude loop's held nodes, and
   every deck kicks the oscillator from an operating point with no
   oscillation. The tank's common mode then rises about 50 mV (0.826 to
   0.872 V at tt), and the coupling capacitors carry that step onto the
   varactor gates and their bias taps (vmid and vlow, behind 42 to 116 kohm)
   and onto the off band switches' nodes. At tt in band 12 with vctrl held at
   0.4263 V, vlow went from 0.697 V to 0.761 V within 2 ns and relaxed with
   about 18 ns, and the frequency rose from 7.9982 GHz (6 to 16 ns) to
   8.0028 GHz at 90 ns before the amplitude loop pulled it down by 0.35 MHz
   over the next 110 ns, 4.62 MHz in all over 200 ns (core deck with div2q,
   presets from the cheap part of steps.start at tt, 10 ns windows). The
   whole PLL's gain runs measure between 6 and 12 ns, so the lock voltage
   and the ten transistor cycles carried that drift. The fix presets the
   taps, the varactor gates and the band switches' nodes below where they
   head at the end of the band's settling run by the step that each takes at
   the kick in that run; the taps touch only the kit's resistors, so a deck
   that presets them carries a 10 Gohm shunt on every node, as the whole-PLL
   decks do. The chosen band now settles for 80 ns at the first run's vctrl
   instead of 40 ns at vdd/2. With the gates and switch nodes alone the same
   deck drifted 0.95 MHz, and with the taps, the step scaled for the
   relaxation and the hold delay 0.35 MHz. The settle check (make
   settle-check, commit b325067) gives 0.491 MHz at tt and 0.679 MHz at fast
   against the 0.5 MHz limit, and stops at slow (next entry).

Hold switch closed at the kick
   A deck that starts with en high has late at vdd from its operating point,
   so the hold switch is closed while the rectifier has no oscillation, and
   filt shares charge with it: filt less ref fell from 9.2 mV to 8.3 mV
   over the first 13 ns at tt, and the amplitude loop, whose dominant pole
   is the tail gate's 30 kHz once the bypass is open, then moved vtail over
   microseconds. The start now presets late to 0, so the hold delay keeps
   the switch open for its 15 to 20 ns as it does when en rises, and filt
   less ref stays at 9.1 mV; the slow decline after 40 ns fell from
   0.35 MHz to 0.23 MHz over 170 ns in the same deck.

Band search still started from the kick (open)
   With the start presets of commit b325067 the whole PLL at slow runs
   about 27 MHz faster than the band search's 6 ns core decks show for the
   same band (band 7: 8.019 GHz at 0.57 V in the search deck, measured from
   2 to 6 ns; 8.0248 GHz at 0.434 V and 8.0038 GHz at 0.300 V in the
   whole-PLL runs), because the search decks still start the oscillator's
   slow nodes at their operating point and measure while the kick's step
   relaxes. The search therefore picks a band too fast for the settled
   oscillator, and steps.start fails at slow with a whole-PLL lock voltage
   of 0.273 V (make settle-check, slow, commit b325067). Not fixed: the
   search decks need the oscillator's slow nodes preset as well, for every
   band they probe.

Search decks biased by the kick
   With the oscillator's kicked nodes preset in the lock state, the whole
   PLL at slow ran 28 MHz away from the band search's 6 ns decks, which
   still started those nodes at their operating point (band 8 read
   7.9908 GHz at 0.57 V in the search and 8.0284 GHz at 0.636 V on the
   whole PLL, long-loop bench at slow on commit cafea0b). In the settle check
   at slow on commit b325067 the search picked band 7 and the whole PLL's
   lock voltage fell to 0.273 V, outside the fine range, so the start
   stopped. The IP's own search counts a settled oscillator,
   so the search decks now take the kicked presets too, from settling runs
   of bands 16 and 15, which between them hold every band switch once on
   and once off. The vco bench's band decks and the model bench's tuning
   decks still preset the amplitude loop's nodes alone and read 1 to 2 ns
   after the kick, so their tables carry up to about 30 MHz of that bias at
   slow; the range rows keep over 200 MHz of margin, but the model's search
   and the drift record rest on those tables.

Loaded C2 and the varactors' charge on vctrl
   With the settled start the loop bench at tt missed model_agreement
   (20.54 %, signoff sim loop at tt on commit b325067): the ten transistor
   cycles fell from 99.3 to 82.9 ps and the model to 62.4 ps, while the
   oscillator followed its fitted law within 1 MHz throughout. The
   phase-domain settling run, with the same detector, pump and filter on
   transistors, gave 77.5 ps, so the difference sits at vctrl. The model's
   C2 (0.904 pF) was fitted on the filter alone, while the pump's cascodes
   and followers, the window comparator and the wire add 0.44 pF at the lock
   voltage (impedance fit with them attached, 1.346 pF at tt), and the
   varactors take a further 137 fF within 10 ns of a vctrl step (charge of
   the slow-tuning deck's stepped source). A larger C2 spreads each pulse's
   proportional kick over a longer R1·C2, which slows the first cycles. The
   loop bench and the long-loop bench now give the model the loaded C2 plus
   the varactors' charge, and the phase-domain deck carries the window
   comparator and a capacitor for the varactors beside its stand-in. With
   it the loop bench gives model_agreement 13.45, 6.88 and 9.83 % and lock
   5.275, 5.439 and 8.552 ps at tt, slow and fast (signoff sim loop on
   commit f24be95). The model bench's bandwidth and peaking rows still take
   the filter alone.

First pump pulse after a long reset
   In the settling run at tt vctrl fell 5 mV at the first comparison after
   the detector's release, although the reference led by 100 ps, and rose
   8 to 13 mV at every later one (phase-domain deck of the loop bench at
   commit b325067, hand-run with the pump's nodes saved). Before the first
   pulse the up cascode's source sat at 0.49 V and the down cascode's at
   vctrl (0.415 V), where a long reset lets them relax, against 0.82 V and
   0.36 V four ns after a pulse in lock. The first pulse charges those nodes
   before it charges vctrl, so its net charge is negative. Two reference
   cycles in lock before the step removed the dip and left the phase-domain
   response within about 1 ps of the linear loop with C2 of 1.5 pF, but the
   benches keep the step at the first comparison, as in a relock, and the
   model does not carry the dip, which remains the largest part of the
   difference over the ten cycles (about 4 ps at tt). It also moves vctrl
   at every release from standby.

Long-loop bench stopped at its slow-tuning deck
   The first make long-loop run (commit cafea0b) finished its four
   transistor runs, 53 to 56 CPU minutes each, and then stopped, because the
   slow-tuning deck had no preset line for the oscillator's kicked nodes
   that the start now carries. The deck now presets every node of the lock
   state and carries the 10 Gohm shunt. The comparison in doc/long_loop.rst
   was made from the saved transistor tables: the same commit's start found
   the same lock state again, and the parameter decks and the model of
   commit 91a65f0 ran from it.

Tuning response lagged the loop bench's gain run by about 10 ns
   The loop bench's oscillator gain comes from a whole-PLL run that reads
   the frequency 0.3 to 3.3 ns after a vctrl step, and the model and the
   phase-domain stand-in took that gain as the whole response. Two core
   decks from the loop bench's lock state at tt (band 12, vctrl 0.4263 V,
   amplitude-loop nodes from the start's band settling, bypass open, div2q
   on transistors), one with vctrl stepped by 50 mV at 20 ns and one
   unstepped, were compared over 420 ns (schematic, signoff sim at tt on
   commit dc62f3a, 10.4 to 11.3 CPU minutes a deck). Their difference moved
   by 143.5 MHz/V for a step up and 147.5 MHz/V for a step down 2 to 5 ns
   after the step, then by a further 11.7 and 18.6 MHz/V with a time
   constant of 9.8 and 10.1 ns (0.58 and 0.93 MHz, 8 and 13 % of the
   instant gain), and by less than 0.25 MHz more up to 400 ns. The tank
   amplitude moved by +0.2 to +0.6 mV for the step up and -0.8 to -1.3 mV
   for the step down, and vtail by less than 0.15 mV, so the amplitude
   loop's own slow path stays under 0.25 MHz for a 50 mV step within
   400 ns. The 10 ns part has the opposite sign to the amplitude-to-phase
   conversion, and is taken to be the varactor gates' bias chain settling
   (not probed). The tuning tables of the model bench come from decks whose
   operating point is at each vctrl, so they hold the settled gain and take
   no term. The fix is a first-order term in the loop model, the linear
   loop and the stand-in (a frequency that follows slow_gain_hz_per_v of
   the change of vctrl over slow_tau_s), measured by the loop bench at its
   corner with a 100 ns deck of two cores (benches/slow_tuning.sp, div2q's
   inputs as capacitance, 2.9 CPU minutes at tt), which at tt gives
   139.0 MHz/V, then +10.6 MHz/V with 9.1 ns for a step up and +16.3 MHz/V
   with 11.8 ns for a step down. The same deck, from a band and lock
   voltage found on core decks alone (signoff sim on commit f74fdce, step
   up only, about 3 CPU minutes a corner), gives 139.0 MHz/V, then
   +13.9 MHz/V with 11.0 ns at slow (band 7, 0.3373 V), and 168.9 MHz/V,
   then +4.1 MHz/V with 3.5 ns at fast (band 18, 0.7160 V). In the linear
   loop with the bench's parameters the term moves the response to a
   100 ps step by 3.3 ps at most (undershoot -11.8 against -11.4 ps), so
   it explains none of the undershoot of the whole PLL on transistors.

Lock lost part of the way across the temperature range
   The band search runs at one temperature, and the loop then follows every
   later change with vctrl alone. With the set point on rhigh the frequency
   at a fixed band and vctrl still falls by about 93 to 128 MHz from -40 to
   105 °C (hand core decks, band 16), while the fine range leaves about 45
   to 80 MHz on the side that the drift uses. In the drift model on band
   tables from the schematic (make drift on commit e22c6c9, doc/drift.rst), a
   part searched at -40 °C keeps lock only up to 19 to 51 °C at tt and 17 to
   30 °C at fast before vctrl passes 0.9 V, and a part searched at 105 °C
   only down to 23 to 57 °C at tt and 37 to 48 °C at fast before it falls
   below 0.3 V, depending on the reference. No
   case holds the whole range. The logic bench's case
   drift_past_the_fine_range shows that such a drift drops locked and sets
   the sticky loss bit, so a drifted part never reports lock, and the
   software must write recal when the temperature has moved (README).

Preset line bent at slow devices and -40 °C
   At ss, 1.14 V and -40 °C the preset's pass switch sinks only 1.3 to
   2.6 uA when vctrl is above its 0.571 V, against 2 to 7 uA at tt and
   -40 °C, so the model bench's straight-line fit over 50 mV either side of
   that voltage failed ("the current is not a straight line in the voltage")
   in the drift bench's first run at slow_cold (circuits of commit dc62f3a).
   The model bench never meets this corner, since its slow corner is at
   105 °C. The drift bench now fits the side that sources current (0.571 V
   through 13.3 kohm at slow_cold), which is the side the search meets while
   the preset charges C1 from power-up, and falls back to it only where the
   two-sided line fails.

Pump bench without an operating point at slow devices and -40 °C
   The drift bench's second run at slow_cold (commit 9252ebc) stopped in the
   pump bench: its pulsed deck at vctrl 0.45 V found no operating point by
   any stepping method at ss, 1.14 V and -40 °C. The pump bench has never run
   at this corner before. Not yet run down, so the ss pair is missing from the
   drift record. The same run settled band 31 with the amplitude loop's filter
   node at -0.056 V (0.235 V in band 0), against 0.40 to 0.42 V at tt and ss
   at 105 °C, so the amplitude loop is near the end of its range there.

Tail-path estimate on the planned loop
   The tail-noise estimate closed the PLL with the first cut's filter and pump
   (13 kOhm, 24 pF, 400 uA, 140 MHz/V) and left out the tail device's own
   channel noise, because the tail appeared only as a load whose drain noise
   went into an ideal source. Its check that the devices add up to the total on
   vtail used a default absolute tolerance of 1e-8, larger than any noise
   density in V^2/Hz, so it could not fail. The estimate now takes R1, C1, C2,
   the pulsed pump gain and the oscillator gain from the model bench's
   parameters at the same corner, in the band the search picks at 250 MHz and
   at its lock voltage (band 12 at 0.504 V at tt, band 8 at 0.622 V at slow).
   The tail and enable devices are taken from the oscillator's netlist and run
   through .noise at the settled vtail with their drain at its mean in the
   forced runs, and their noise referred to the tail gate is closed by the
   amplitude loop like the amplifier's. The sums are checked on relative
   error alone. The jitter went from 0.217 to 0.309 ps at tt, and the tail
   device's own noise stays outside the six largest shares at both corners,
   though near 10 MHz it is most of the noise on vtail (1.3 of 1.5 nV/rtHz at
   tt).

Counter at the crossings, shared marks and the loaded C2
--------------------------------------------------------

Counter stage missed its toggle at slow devices and -40 C
   The carry of each tspc_hold stage was its state node, which rises only
   while the stage's clock is high and drives the next stage's clock pin. At
   slow devices, 1.14 V and -40 C carry1 reached 0.97 V, and while x2
   evaluated, its keeper on first (gate q, through the clocked foot) pulled
   first down, so the evaluation stalled (design review, "Review of the
   repairs", C1). A hand deck of the counter alone (ck90 from a driven clock
   at 4.21 GHz, two windows of 6 periods, not cleared between them) on the
   stage of commit b07f2a6 read 0, 6 and 8. Each tspc_hold stage now buffers
   its state node through two inverters into the carry, as the first stage
   does, and first has a half keeper fed from first itself, which is off
   whenever first is high and never reaches through the evaluating foot. The
   same deck on the stages of commit 22a9168 reads 0, 6 and 12, and from a
   preset of 0x7FD it ends at 0x809 after two windows of 6 periods, the first
   carrying through all twelve stages.

Counter B on a second latch at toggle_qb
   A second window latch on toggle_qb, with the first latch's sizes and on a
   second last inverter beside clock_late's, read 22 for a 24-period window
   at slow devices and -40 C, 4.21 GHz, because toggle_qb leads toggle_q by
   an inverter: its closing edge reached that latch 6 ps before clock_late
   rose at fast devices and 4.37 GHz and 5 ps after it at slow devices and
   4.21 GHz, and the first gclk_b pulse of a window came 79 ps wide, which
   stage 1 missed. On a clock two inverters after clkb (82 ps ahead of
   clock_late at slow devices and -40 C) the same latch passed the opening a
   period late at slow devices and -40 C (23 for 24). Counter B is now gated
   by the inverse of open, the first latch's output, on clock_late delayed by
   two inverters, so both counters switch on the same clock_late edge. These
   were hand decks of the counter alone on uncommitted states between commits
   b07f2a6 and e28900d (schematic, driven clock).

Counter B's nor too weak at 4.75 GHz
   A nor of open and clock_late inverted by a 0.8/0.4 um inverter left that
   inverter swinging 0.10 to 1.06 V at slow devices and 4.75 GHz, so gclk_b
   stayed high and counter B counted 0 for 24 periods (hand deck, uncommitted
   state). B's gate is now a nand like A's, on openb and on clock_late_b from
   two inverters of 2.4/1.2 and 4.8/2.4 um.

Wider window latch lost a period at 4.75 GHz
   Widening the latch's closing path (pull-up pair 10 um, pull-down 4 um, the
   toggle's pull-down 3.5 um) to gain margin at slow and 4.75 GHz loaded
   latch_first, so its fall through the 1 um pull-down on the opening edge
   came late, open rose a period late, and counter A read 23 for 24 at slow
   devices and 4.75 GHz and 22 at slow devices and -40 C (hand decks,
   uncommitted state). The latch keeps the sizes of the single counter.

Hold stage missed a falling toggle after the carry buffer
   With the carry buffered, the state node of each tspc_hold stage still
   rises and falls only while its clock is high, and the carry from x0 into
   x1 is high for about 150 ps at 4.21 GHz. With tspc's 1 um output pull-
   down, x1's state fell only to 0.35 V (0.23 V with the count buffer at
   tspc's sizes) before its clock fell, the keepers held it there, and the
   next toggle was lost: a hand deck at slow devices and -40 C (driven clock,
   counter A preset to 0x7FD, two windows of 6 periods) on the stages of
   commit e28900d read 0x807 for 0x809. The ripple check of that commit had
   passed at slow_cold, and why its windows escaped was not run down. The
   pull-down is now 2 um a device, and the state node then falls to 0.02 V in
   the same deck.

First window of a ripple-check deck before ck90 settled
   At fast devices and 105 C, ck90 from the sine-driven div2q still moved by
   up to 3 ps a period 5 ns into the deck. The first window of a deck at 4.37
   GHz had its marks 15.96 periods apart, the start mark fell on the other
   side of the flop's decision point from the stop mark, and the window
   counted 17 for 16 (make ripple-check on commit e28900d). The deck starts
   its windows at 8 ns at that corner, and the check refuses a whole window
   whose marks lie more than 0.01 period from whole.

Tracking windows with marks of their own lost lock on a dithered mark
   In tracking every window was cleared, opened and closed by its own two
   marks, so a mark decided one ck90 edge early near the retiming flop's
   decision point entered one window only and the windows read -1, 0 or +1
   independently (design review, "Review of the repairs", C2). The logic
   bench's dithered cases (RTL in Icarus with the loop model on the bench's
   band tables, 250 MHz, every mark decided one ck90 edge early with
   probability 0.02, 0.1 and 0.5 from seed 20) were run on commit 30e44ba
   with the sequencer changed back to a clear before every tracking window
   (TRACK_NEXT_STEP 0, not committed). Locked fell 4, 45 and 46 times in
   1777 windows of 18 clk cycles, the first fall about 770 windows after
   lock at 0.02, and the pair sums reached ±2 and the 16-window sums -3 to
   +2, -4 to +8 and -8 to +8. The ripple counter now holds two counters on
   one toggle, and in tracking each mark closes one window and opens the
   next, 16 clk cycles apart, after one clear as tracking begins. The
   controller reads the counter that the mark has just closed and takes its
   reading less its previous one, modulo 4096. On commit 30e44ba (signoff
   sim logic --corner tt) the same cases kept locked over 2000 windows each,
   with as many windows a count short as a count long, give or take one (53
   and 53, 195 and 194, 483 and 484), every pair sum and every 16-window sum
   within ±1, and the loss bit never set.

The first mark after a clear closes counter B
   Counter B counts while the toggle is low, so it counts the few ck90
   periods between the clear's release and the first mark's decision. The
   controller reads B at the first mark after every clear and takes that
   reading as B's previous one, and that mark ends no window. The logic
   bench's window_arithmetic case gives B a reading of 4090 at that mark and
   checks the COUNT register over nine windows, in which B wraps in the second
   window and A in the seventh. Two changes to the controller's read were
   run against the case alone on commit 30e44ba and not committed. With B's
   previous reading left at zero after the clear, the first B window read
   1017 for 1023. With the two counters swapped, every window read 63 to 65.

Bandwidth and peaking on the filter's own C2
   The model bench fitted C2 on the filter alone (0.904 pF at tt) and gave
   the bandwidth and peaking rows 4.1106 to 5.1411 MHz and 0.9616 dB at tt
   (signoff sim model at tt on commit b07f2a6), while the pump's cascodes
   and followers, the window comparator and the wire add about 0.44 pF at
   vctrl and the varactors 128 to 163 fF more over the lock voltages. The
   bench now fits the filter with the pump, the window comparator and the
   wire attached at each reference's lock voltage, and adds the varactors'
   load from a short two-core deck of their own (benches/varactor_load.sp)
   at the lowest and highest lock voltage and the one nearest midway,
   interpolated in vctrl for the rest. At tt C2 is 1.472 to 1.504 pF over
   0.474 to 0.668 V, and the rows give 4.0889 to 4.9444 MHz and 1.2007 dB;
   the RTL runs take the filter of the point with the most C2 (1.5035 pF at
   251 MHz), and cold start moves from 2.984 to 3.028 us with relock
   unchanged at 0.7549 us (signoff sim model at tt on commits 08fea61 and
   90fd08f, model with parameters from schematic decks). At slow and fast
   C2 is 1.557 to 1.600 pF and 1.399 to 1.418 pF, and the rows give 3.8071
   to 4.4962 MHz and 1.2315 dB at slow and 3.9466 to 5.2001 MHz and 1.3851
   dB at fast, against 3.8524 to 5.2717 MHz and 1.1559 dB at fast with the
   filter alone in the whole run of ae3b007 (signoff sim model at slow and
   fast on commit 90fd08f). With the planted pump fault the dynamics part
   still misses bandwidth_high at tt (7.3887 MHz, peaking 2.0718 dB), and
   the clean copy gives 4.0576 to 5.0834 MHz and 1.2115 dB (signoff sim
   tests/faults/dynamics.toml model at tt on commit 90fd08f, patched and
   clean). The dynamics part's configuration now carries the window
   comparator's cell, which the loaded fit needs.

Varactors' load read at one instant
   The slow-tuning deck's load on vctrl is the charge between a stepped and
   an unstepped core at exactly 10 ns after the step. Once the step parts
   their frequencies (about 8 MHz for 50 mV) the two cores drift apart in
   phase, and the charge between them ripples at the tank's frequency by
   about 4 fF more of the result each ns, some 40 fF at 10 ns. Hand-run
   decks at tt (band 16, the model bench's presets, step at 3 ns) read
   182.9, 154.4, 170.3, 83.7 and 119.1 fF at that instant for vctrl 0.3,
   0.45, 0.6, 0.75 and 0.9 V, against means over the window's last ns of
   189.7, 167.9, 138.0, 118.5 and 103.5 fF, and band 0 read 68.6 fF at the
   instant against 140.9 fF as the mean at 0.6 V. The model bench takes the
   mean (load_capacitance with average). The loop bench and the long-loop
   bench still take the instant (137 fF at tt, band 12 at 0.4263 V); a hand
   deck at that band and voltage with the model bench's presets read 175 fF
   at the instant and 169 fF as the mean, so their C2 may be some 30 fF low.
   Those benches were not rerun.

Varactors' load against the band and the step's start
   Hand-run decks at tt gave 138.0, 140.9 and 140.8 fF in bands 16, 0 and
   31 at 0.6 V, so the load follows vctrl and hardly the band, and the model
   bench measures it at three lock voltages alone. Stepped at 3 ns from the
   operating point (as the bench's tuning decks start) the deck read 171.1
   fF, and stepped at 20 ns 168.9 fF (band 12 at 0.4263 V), so the short
   deck starts the step at 3 ns and costs about 23 CPU seconds.

Model bench's unneeded simulation
   The model bench's pump decks ran the pump bench's long DN pulse and its
   recovery at 0.6 V, which the model does not use, and the bypass opening
   run went on for a clk cycle past the sixth window's last mark. Both are
   gone. Every row figure of the bench at tt is unchanged, and the fitted
   bypass step moved from -0.17 to -0.18 MHz because its fit now ends 15 ns
   earlier (commit 90fd08f against 08fea61). Run alone on two cores, the
   bench's decks took 943 CPU s at tt before the loads on vctrl (commit
   b07f2a6) and 1015 s after both changes (commit 90fd08f): the pump decks
   58 s against 65 s, the loads on vctrl 87 s more, and the opening decks
   402 s against 389 s, which is within the spread between runs on this
   machine. The bench's time is in the long core transients (bypass
   opening 321 and 100 ns, cold start 249 ns, restart 150 ns and standby
   40 ns, all at about 2 ps a step), whose spans the figures use.

Relock at slow with the loaded C2 on windows of their own
   With C2 taken with its loads on vctrl (1.600 pF at slow, the lock point
   with the most C2), the model bench at slow on commit 90fd08f gave a relock
   of 1.581 us at 253 MHz against 1 us: the phase error settled within 20 ps
   in 0.439 us, but one of the two relock windows was judged bad, so lock
   waited for the full rule. Hand runs with C2 alone changed gave 0.727 us
   at 1.42 to 1.54 pF and 1.581 us at 1.40 pF and at 1.56 to 1.62 pF. Each
   window then had marks of its own, and why one was judged bad was not run
   down. With tracking windows on shared marks the same
   parameters (python3 -m cosim.model on the slow parameters of 90fd08f,
   RTL of commit 30e44ba) relock in 0.687 to 0.722 us at every reference, at
   tt and fast as well.

Divide check at slow after the counter repairs
   The first windows of bands 27 and 28 at vctrl 0.9 V had counted 0 at slow
   in every whole run since 52f7c86. In the whole runs of 4e2e4c5 and 0324da7,
   with the buffered carries, counter B and the divide check's second window
   read 1.7 ns after its stop mark, every window at tt, slow and fast counted
   its quadrature cycles and every feedback period was 32 VCO cycles. Which of
   these changes mended the two windows was not run down.


The drawn quadrature divider
----------------------------

These entries come from the work that drew div2q. Figures name their run;
"schematic" means circuits/div2q.spice with its loads, and "extracted" the
netlist that signoff extracts from layout/div2q.tcl's GDS.

Converters too long to match
   The first cut's converters (a mirror amplifier and two AC-coupled
   self-biased inverter pairs, about 175 ps from the latch crossing to ck0
   at tt) gave up to 11.5 degrees of quadrature error on six mismatch
   samples (design review, first review, S11). The redesign of commit
   a377889 has three stages: the mirror amplifier, one inverter AC coupled through a 6 by 6 um
   MIM and biased at its own trip point by a 20 kOhm rhigh, and the output
   inverter (103 ps from the crossing to ck0 at tt). Inverters AC coupled
   straight to the latch outputs ran at 36 to 40 % duty, because a CML
   output is high for about 60 % of the period about its own mean, so the
   amplifier stays. The quad bench's 20 fixed-seed samples at tt (schematic,
   signoff sim quad --corner tt, commit a377889) still give 1.48 to 7.58
   degrees, 12 of them above 3; the latch outputs alone are 0.82 to 2.36
   degrees off, and duty is 47.9 to 50.0 %. Switching mismatch off block by
   block on the worst sample of the first cut left 2.1 degrees with none in
   the converters and 4.5 with none in the mirror amplifiers. The kit draws
   each device's length with a fixed 2 nm sigma whatever its area (1.5 % of a
   0.13 um channel), so wider short devices do not match better, and a 0.26 um
   pair and mirror were too slow at 8.2 GHz. The amplifier's output crosses
   the inverter's trip point at a time set by its tail current's slew, so the
   tail's current mismatch becomes delay. Not taken into the IP (the last
   entry); the row stays pending.
   A converter whose crossing does not depend on a current, such as a
   resistor-loaded differential stage ahead of the self-biased inverter, is
   the next step.

Keepers across each complementary pair
   Weak inverters from ck180 to ck0 (and the like) a third of the output's
   size held each pair still at slow devices and 9.5 GHz while the latch
   divided, and at a fifth of it still gave 6.6 degrees there. Over the 20
   samples they moved the worst by less than a degree (8.26 against 7.58
   degrees), so they were removed. Cross-coupled inverters on the
   self-biased nodes latched them, since the bias resistor then pulled each
   input to a rail.

Bias charged from the reference alone
   The 10 uA reference charged about 450 fF (the bias decoupling and the
   clock coupling capacitors behind their resistors), so the latch tails
   reached their current about 30 ns after en, and the div2q bench on the
   first cut found no division in its window from 20 ns at any corner (commit
   a227935). In the redesign of commit a377889 a tenfold copy of ib through a
   pmos mirror drives the bias diode, which reaches 0.65 V about 4 ns after
   en, for 0.24 mW. A 2 um bias diode in 0.5 um fingers gave 0.707 V at slow
   against 0.742 V and stopped the divider at 9.0 to 9.5 GHz there, so it is
   five 0.3 um fingers. The IP keeps the first cut's bias (the last entry).

Latches stay balanced without noise
   A noiseless transient holds i equal to ib_ and q equal to qb while the
   bias rises. The div2q bench puts on each latch output a seeded current,
   the thermal noise of its 420 Ohm load over 50 GHz (1.4 uA rms), and the
   quad bench starts with one latch pushed off balance.

The latch at slow and 9.5 GHz
   At slow devices, 1.14 V and 105 C the static divider of commit a377889
   does not divide at 9.0 and 9.5 GHz, and at -40 C it fails from 8 GHz
   (div2q bench, schematic). The balanced latch has too little gain there:
   a half latch at that corner gives gm/Id of 5.4 and gm R near 1.0, since
   the pairs' gates sit 0.2 V below vdd and the pairs run in strong
   inversion. Fully clocked tails did not divide at any bias tried, and a
   latch with its own tail bias, wider pairs and 320 Ohm loads divided at
   every frequency at -40 C but lost 105 C, because the PTAT-fed bias rises
   with temperature while the latch wants less tail drive when hot. Not
   fixed; the row divide_range stays pending.

Layout traps
   The Magic generator's default 0.22 um from gate to poly contact put a
   0.3 um device's gate via 0.08 um from its drain via (M1.b, M2.b, V1.b),
   so every transistor is made with gate_to_polycont 0.36; its guard ring
   stood 0.07 um off a one-sided gate (pSD.i, pSD.j), so diff_gate_space is
   0.25. A strap drawn beside the generator's 0.2 um Metal2 gate strap left
   notches, so it covers the whole strap. Magic writes rppd and rhigh without
   EXTBlock and rhigh without nSD, which layout/extblock.py adds to the GDS.
   getcell refuses to place a cell on an exact copy of itself, so each
   converter is placed apart and then moved.

Wire load of the latch outputs
   The first floorplans put the four converters in a row under a bus: 1920
   fF of wiring at first and 928 fF in the drawing of commit 3dd9de1, with 81
   to 83 fF on each of i, ib_, q and qb (a 180 um Metal5 bus between vss
   shields), 16.9 fF on each of ck0 to ck270 and 12.7 fF on each clock input.
   With that extraction the divider did not divide at tt, slow or fast (quad
   bench, --samples 0): the latches stayed balanced and the converters sat at
   their trip points. On the schematic, 85 fF added on each latch output also
   stopped it at tt, while 20 and 40 fF did not (0.84 and 0.87 degrees); at
   slow 40 fF stopped it and 20 fF left 3.38 degrees at 8.2 GHz with 42 %
   duty. The channel was not most of the load. Cells extracted alone showed
   33 to 34 fF on each latch output inside the latch cell and about 7 fF at
   each converter input. The drawing of commit 76a7d03 has the latches facing
   each other at the centre, the converters in two columns of two below a 35
   um channel with no shields, and the latch pairs in 3 um fingers with the
   output on the shared middle contact: 17305 um2, 893 fF, 66 to 69 fF on each
   latch output and 35 to 36 fF on each latch tail. It still does not divide
   at tt or slow, and at fast it divides with 2.89 degrees but 36 to 40 %
   duty. Hand copies of the quad deck with some extracted capacitors deleted
   divide at tt and slow without the latch outputs' wiring, and convert rail
   to rail only without the converters' own wiring too (about 24 fF on each
   of amp and mirror). Not fixed. Every transistor is drawn by the generator
   with its own guard ring and unshared diffusion, so the cells need a denser
   drawing (shared diffusion, one ring a pair, local Metal1), or the latch
   lower load resistance and more current, before the extraction can stand in
   the loop. Until then the benches of signoff/overquadclock.toml simulate
   div2q's schematic, and div2q's own configuration judges its extraction.

Converters stacked two high
   Offset by 0.6 um, each lower converter's input drop ran 0.4 um from the
   upper converter's opposite input over 30 um, which put 10.6 to 11.8 fF
   between i and ib_ and between q and qb. At a 1.8 um offset each lower
   input runs beside a quiet drop or its own net, and the coupling fell to
   about 6 fF. The converter's port field went from a 0.8 to a 1.2 um pitch.

Upper row's bulk vias off their ring
   The first two-row drawing placed the upper row's ring vias from the
   device's height above the cell's origin rather than its own half height,
   so they missed the rings: every nwell floated (NW.b1) and the rings' vias
   shorted vdd to the substrate. Each device now carries its own half height.

Redesigned converters in the whole run
   With the converters and bias of commit a377889 in the IP, the whole run of
   356a297 (clean clone) missed two rows that the first cut meets. At slow
   the divide check of the vco bench counted 1 to 5 in windows of 5.0 to
   6.7 quadrature cycles in bands 0 to 2 (8.26 to 8.44 GHz), 6 errors,
   because ck90 from the new converters is not yet clean 4 to 8 ns after the
   band deck's start there, and the model bench's relock at slow took 1.510
   us at 243.75 MHz and 1.472 us at 250 MHz, where the phase error had
   settled in 0.51 us but a relock window was judged bad. The same run gave
   1.60 to 4.23 degrees over the 20 quad samples at tt, against up to 11.5 on
   six samples of the first cut. The IP therefore keeps the first cut's
   converters and bias, and the drawing is the one of commit 8357b3f, which
   matches them (28848 um2, 1194 fF, 84 to 85 fF on each latch output). The
   redesign stays in the history (a377889 with the compact drawing of
   76a7d03) until it settles within the band decks' windows at slow.

Dense cells
   The third drawing (commits 7f701e7 to d20d376) places each latch as three
   rows of generator devices without their own rings inside one tap ring,
   each pair ABBA with shared tail contacts and local Metal3 tracks with
   Metal4 risers. Each converter has its mirror pair and inverter pmos in one
   well and its input pair (ABBA), tail and inverter nmos in one substrate
   ring. The latches face each other at the centre over a short bus channel,
   with the four converters in one row below. The block shrank from 28848 to
   9423 um2 and its wiring from 1194 to 515 fF, with 25.8 to 26.8 fF on each
   of i, ib_, q and qb (84 to 85 before), 9.4 fF on each of ck0 to ck270 and
   9.5 to 10.4 fF on each latch tail (signoff run signoff/div2q.toml --only
   drc,lvs,pex on commit 72a0186, DRC no violation, LVS 107 devices and 14
   ports). The extraction still does not divide with the first cut's latch.
   The div2q bench on it (commit d20d376) counted 32 and 30 errors at tt
   (-40 and 105 C), 16 and 16 at slow and 114 and 34 at fast. The schematic
   latch tolerates under 20 fF of wiring at slow, so the drawing alone
   cannot reach it.

Replica-biased latch
   Commit 7e18742 biases the latch tails from a quarter-scale replica of the
   hold half latch and a five-transistor amplifier that holds the replica's
   load drop at 0.29 of vdd, so the tail current follows the rppd load and
   not the PTAT current. The data pairs grow to 24 um and the hold pairs to
   16 um (gm/Id near 9 and gm R near 2 at slow and 105 C), the hold tail
   drops to 8 um, the loads are 2.2 by 3 um (about 380 Ohm) and the
   converter tails take the same bias. On the schematic with 20 fF added on
   each latch output it divided at 7.0 to 9.5 GHz at tt, slow and fast at
   -40 and 105 C (div2q bench on a scratch configuration without the layout
   key, 0 errors in 24 runs), but not with 40 fF at slow and 9.5 GHz. The
   quad bench gave 0.37 to 0.67 degrees at the three corners and 1.21 to
   7.48 degrees over the 20 samples at tt, with the latch outputs alone at
   0.31 to 2.69 degrees. div2q then draws 9.1 mW at tt, against the
   architecture's 5 mW. The dense drawing brought to this circuit (commit
   e408edd in the drawing's own line of work, 11219 um2, 29.8 to 30.7 fF on
   each latch output) divided on its extraction at tt and fast with no
   error at either temperature, while slow counted 12 and 44 errors (-40
   and 105 C, none at 7.0 GHz), with ck0 short of full swing. The vco bench at slow
   on the schematic (signoff sim vco --corner slow on the merge of 18e87ba
   and 7e18742) stopped with an error, because the divider's first edges
   came 7.7 to 8.4 ns after each band deck's start, so the first windows
   held no whole feedback period and a window of band 23 counted 3 for 4.5
   quadrature cycles. The amplifier takes about 8 ns to lift the tail gates,
   where the decks expect division from about 4 ns. The IP keeps the first
   cut's latch and bias (commit ca19f32) until the replica settles within the
   band decks' windows, for example with more amplifier current or less
   capacitance on tailbias.

Relock at slow moves with small changes
   The model bench's relock at slow met its 1 us at every reference in the
   whole run of 0324da7 (0.7221 us). With the redesigned converters (whole
   run of 356a297) it took 1.510 us at 243.75 MHz and 1.472 us at 250 MHz,
   and with the first cut's converters back and only div2q's 2 fF clock-input
   estimates gone (signoff sim model --corner slow on commit 0501445) it took
   1.460 us at 252 MHz, while the phase error settled within 20 ps in 0.43 to
   0.51 us at every reference in all three runs. Each time one relock window
   is judged bad, so locked waits for the full lock rule. Which window and
   why was not run down. The relock rule, not the loop, is what fails, and
   it must hold for small changes of the block parameters before any change
   to div2q can be taken.

Relock windows held the restart's phase step
   On the slow parameters of commit 0501445 at 252 MHz (the model bench's
   cocotb run alone, 2 s) the first window after the release read 1026 and
   the second 1024. After a standby release div16's first edge comes about
   one quadrature cycle late and the oscillator restarts on a slightly
   different frequency, so the phase error at the detector's release was
   about 250 ps, and the first window held its whole pull-in. Judged through
   its pair with the second window, it passed when the step and the gate
   phase summed under one and a half counts and failed otherwise, so a small
   change of any block parameter could move relock from 0.7 to 1.5 us. The
   pump now runs alone for 8 clk cycles before the first relock window opens,
   and both relock windows are judged by the usual rules. With the same
   parameters, and the tt and fast parameters of the whole run of 356a297,
   every window read 1023 or 1024 at every reference and locked rose 0.812
   to 0.853 us after the write, 128 ns later than before. Logic bench case
   relock_release_steps releases div16 2, 3 and 4 VCO cycles late at four
   gate phases and expects lock in two windows. The previous rule took more
   than two windows in 6 of its 12 runs.
