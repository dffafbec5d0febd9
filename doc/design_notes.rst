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
