Design notes
============

Each entry is a failure met while the first loop was built, with its cause
and the fix. Figures are from schematic runs unless an entry says otherwise.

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
