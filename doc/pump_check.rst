Pump check
==========

The pump steers an up source and a down sink of six units each (184 µA at tt)
between vctrl and a dump node. The switches sit between each current source and a pair of
cascodes, one cascode to vctrl and one to dump, so each switch has the whole
supply as gate drive at any vctrl and the devices on vctrl are the cascodes.
A unity-gain buffer with an NMOS and a PMOS input pair, each with a 50 µA
tail, holds dump near vctrl. The current is a fixed fraction of vdd across an
rppd resistor of the same type and width as the filter's R1, so Icp·R1
follows only the supply. In standby the cascodes' gates go to the rails and
their sources are held near mid-supply (0.37 to 0.47 V), which puts both
devices on vctrl at negative gate-source voltage with little drain voltage.

Two benches check the detector and the pump on the schematic transistors.

DC check
--------

``bash benches/pump_check.sh`` holds vctrl with a source, switches up and down
on in turn, and simulates R1 with the filter's own geometry at the same
corner and temperature. The table is its output on the circuits of commit
300198d, whose pump had 13 units (400 µA); it has not been rerun on the
six-unit pump (process, temperature in °C, supply in V, currents at vctrl 0.6 V in
µA, R1 in kΩ, Icp·R1 in V, deviation from the tt 27 °C 1.2 V value, the
largest up/down mismatch over vctrl 0.3 to 0.9 V, and the spread of Icp over
vctrl 0.3 to 0.9 V, all in percent).

::

   process temp_c vdd_v   iup_ua   idn_ua   icp_ua  r1_kohm icpr1_v dev_pct updn_pct span_pct
   tt          27   1.2   399.10   399.09   399.10  12.9859  5.1826   +0.00    1.83    0.68
   tt         -40   1.2   403.57   403.03   403.30  12.8715  5.1911   +0.16    1.72    0.61
   tt         105   1.2   392.78   396.40   394.59  13.1771  5.1996   +0.33    3.30    1.02
   ss          27   1.2   360.10   359.66   359.88  14.2705  5.1357   -0.90    1.80    0.70
   ss         -40   1.2   363.98   363.14   363.56  14.1438  5.1421   -0.78    2.01    0.68
   ss         105   1.2   354.50   355.36   354.93  14.4818  5.1400   -0.82    2.61    0.92
   ff          27   1.2   446.48   447.17   446.82  11.7013  5.2284   +0.88    1.95    0.66
   ff         -40   1.2   451.72   451.40   451.56  11.5993  5.2378   +1.07    1.51    0.56
   ff         105   1.2   439.28   449.64   444.46  11.8724  5.2768   +1.82    4.70    1.16
   ss          27  1.14   339.62   339.72   339.67  14.2705  4.8472   -6.47    3.33    0.78
   ss         -40  1.14   343.14   342.92   343.03  14.1438  4.8517   -6.38    2.45    0.62
   ss         105  1.14   334.44   335.71   335.08  14.4818  4.8526   -6.37    5.27    1.52
   ff          27  1.26   471.09   471.44   471.27  11.7013  5.5144   +6.40    1.42    0.74
   ff         -40  1.26   476.76   475.97   476.37  11.5993  5.5255   +6.62    1.54    0.62
   ff         105  1.26   463.37   474.17   468.77  11.8724  5.5654   +7.39    3.79    1.31
   largest deviation of icp*r1 from tt 27 C 1.2 V: 7.39 % over all points, 1.82 % at 1.2 V

At 1.2 V, Icp·R1 holds within ±1.9 % over process and -40 to 105 °C. It moves
with vdd, -6.5 % at 1.14 V and +7.4 % at 1.26 V, because the current is a
fixed fraction of vdd. Holding ±5 % with the supply as well would need a
reference that does not follow vdd.

Pulsed bench
------------

The pump bench (``python3 -m benches.pump``, bench pump in
signoff/overquadclock.toml) drives the detector and the pump with real edges.
The reference comes from refbuf, fed by a 250 MHz source with 100 ps edges
through 50 Ω. The feedback comes from div16's last TSPC stage, clocked at
500 MHz. vctrl is held by a source at 0.3 to 0.9 V in 0.15 V steps, the pump
is biased from the operating point, and the detector leaves reset as it does
with div16. After one start cycle the reference is stepped to feedback
minus reference of -25, 0 and +25 ps, one settling cycle and one counted
cycle each. The net charge of a counted cycle is the integral of the vctrl
source's current over one period centred between its two edges. A straight
line through the three charges against the measured phases gives the
zero-charge phase and the pulsed pump gain. The same deck at 0.6 V then
holds the reference back 5 ns for one cycle and times the dump node's return
to within 5 mV of its error before that pulse. Up and down currents are DC
sweeps of the pump alone. Standby leakage is the current into vctrl from the
detector in reset, the pump with en low, the filter and the oscillator
(band 16, tail off), swept over vctrl, at the corner and at the fast, hot,
low-supply crossing (ff devices, 105 °C, 1.14 V). The bench prints the
per-cycle charges on stderr.

The figures are the bench's output at each corner (``signoff sim
signoff/overquadclock.toml pump --corner tt``, then slow and fast) on the
circuits of commit 300198d. Offsets are the zero-charge phase in ps, gains
in fC/ps, and the dump error is dump minus vctrl just before a reference edge
in mV.

=====  ==========  =======  =======  =======  =======  =======
corner figure       0.30 V   0.45 V   0.60 V   0.75 V   0.90 V
=====  ==========  =======  =======  =======  =======  =======
tt     offset        -4.1     -0.6     +0.9     +2.0    +10.7
tt     gain          0.431    0.445    0.478    0.511    0.568
tt     up µA         400.1    399.7    399.1    398.2    395.3
tt     down µA       393.8    396.8    399.1    401.0    402.6
tt     dump error    +20.6     +9.2     -7.7    -16.8    -31.5
slow   offset        -5.8      0.0     +2.8     +8.5    +37.4
slow   gain          0.372    0.381    0.402    0.433    0.456
slow   up µA         335.5    335.1    334.4    333.3    321.5
slow   down µA       329.9    333.6    335.7    337.5    339.0
slow   dump error    +22.3     +7.9    -10.9    -24.7    -49.2
fast   offset        -2.6     -1.2     -1.2     -1.5     -0.7
fast   gain          0.544    0.557    0.570    0.580    0.598
fast   up µA         477.9    477.4    476.8    475.9    474.4
fast   down µA       470.6    473.5    476.0    478.0    479.8
fast   dump error    +20.8     +8.6     -3.8     -9.8    -19.5
=====  ==========  =======  =======  =======  =======  =======

======================================  ======  ======  ======
figure                                  tt      slow    fast
======================================  ======  ======  ======
reset pulse, ps                         173.7   241.9   123.7
long DN pulse, ns                       5.19    5.26    5.13
dump excursion in that pulse, mV        569     494     637
dump recovery after it, ns              17.5    23.5    13.5
standby leakage, worst over vctrl, nA   1.28    5.52    4.42
vctrl drift in 20 µs on C1, mV          1.06    4.60    3.68
======================================  ======  ======  ======

At the crossing the leakage into vctrl is 12.1, 7.1, 4.5, 2.7 and 1.0 nA at
vctrl 0.3, 0.45, 0.6, 0.75 and 0.9 V, that is 10.1 mV in 20 µs at 0.3 V and
3.7 mV at 0.6 V. The pump gives 7.2 nA of the 12.1 nA at 0.3 V, mostly the
reverse-biased drain of the up cascode on vctrl, and the oscillator's
varactors 4.9 nA.

The zero-charge phase holds ±5 ps over vctrl 0.3 to 0.9 V at fast, over
0.3 to 0.75 V at tt, and over 0.45 to 0.6 V at slow. Above about 0.7 V with
a low supply the up cascode on vctrl cannot be turned off by its source: its
source drifts down to vctrl between pulses and the cascode then conducts from
vctrl, so the up path delivers less charge, and the up current falls by up to
5 % at 0.9 V for lack of headroom. Below 0.4 V the down cascode's source is
likewise held at vctrl, with the opposite sign. The pulsed gain exceeds Icp
by 8 to 30 %, rising with vctrl, so the model takes the gain at each vctrl
from this bench.

The whole bench took 81, 111 and 118 CPU seconds at tt, slow and fast, the
crossing's operating point included, so measure() alone stays inside two
minutes a corner.
