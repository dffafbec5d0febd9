Pump check
==========

The pump steers an up source and a down sink of six units each (184 µA at tt)
between vctrl and a dump node. The switches sit between each current source and a pair of
cascodes, one cascode to vctrl and one to dump, so each switch has the whole
supply as gate drive at any vctrl and the devices on vctrl are the cascodes.
A unity-gain buffer with an NMOS and a PMOS input pair, each with a 50 µA
tail, holds dump near vctrl. The current is a fixed fraction of vdd across an
rppd resistor of the same type and width as the filter's R1, so Icp·R1
follows only the supply. Two followers with their gates on vctrl move the
cascode gates near the ends of the vctrl range (below). In standby the
cascodes' gates go to the rails and their sources are held near mid-supply
(0.37 to 0.47 V), which puts both devices on vctrl at negative gate-source
voltage with little drain voltage. The up cascodes' gate bias takes a small
share of its current from the V-I stage, because its mirror from the down
reference cannot start while that reference waits for it.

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

The figures are schematic, the bench's output at each corner (``signoff sim
signoff/overquadclock.toml pump --corner tt``, then slow and fast) on the
pump and oscillator of commit dc092e3, copied from the three command logs.
Offsets are the zero-charge phase in ps, gains in fC/ps, and the dump error
is dump minus vctrl just before a reference edge in mV.

======  ==========  =======  =======  =======  =======  =======
corner  figure      0.30 V   0.45 V   0.60 V   0.75 V   0.90 V
======  ==========  =======  =======  =======  =======  =======
tt      offset         -1.7     +0.8     +0.3     -0.7     -3.7
tt      gain          0.209    0.206    0.204    0.204    0.211
tt      up µA         184.7    184.5    184.2    183.8    181.5
tt      down µA       181.7    183.1    184.2    185.1    186.8
tt      dump error    +13.9     +6.3     -4.1     -9.6    -22.8
slow    offset         -2.4     +0.1     +0.5     -1.2     +4.5
slow    gain          0.175    0.172    0.173    0.176    0.179
slow    up µA         154.8    154.6    154.4    153.6    147.4
slow    down µA       152.2    153.9    154.9    156.0    158.3
slow    dump error    +12.3     +4.4     -6.8    -14.8    -40.8
fast    offset         +0.9     +1.6     +0.8     -0.5     -2.2
fast    gain          0.249    0.246    0.242    0.240    0.240
fast    up µA         220.6    220.4    220.1    219.7    218.8
fast    down µA       217.2    218.5    219.7    220.6    221.6
fast    dump error    +12.5     +4.7     -1.7     -6.2    -13.1
======  ==========  =======  =======  =======  =======  =======

========================================  ======  ======  ======
figure                                    tt      slow    fast
========================================  ======  ======  ======
reset pulse, ps                           172.0   240.2   122.9
long DN pulse, ns                         5.19    5.26    5.13
dump excursion in that pulse, mV          390     326     454
dump recovery after it, ns                10.3    14.5    7.5
standby leakage, worst over vctrl, nA     -0.29   2.40    -0.56
vctrl drift in 20 µs on C1 and C2, mV     -0.27   2.04    -0.58
========================================  ======  ======  ======

At the fast, hot, low-supply crossing the leakage into vctrl is 3.14, 1.98,
1.08, 0.10 and -1.13 nA at vctrl 0.3, 0.45, 0.6, 0.75 and 0.9 V, that is
2.7 to 3.3 mV in 20 µs at 0.3 V on the filter capacitance of slow, tt or
fast. Almost all of it is the drain junction of the up cascode on vctrl,
which scales with its width. A negative figure is current out of vctrl.

The zero-charge phase holds ±5 ps over vctrl 0.3 to 0.9 V at every corner.
Near either end of the range at a low supply the cascode on vctrl can no
longer be cut off between pulses, so its source rests at vctrl and swings
less when the switch closes. A follower from vctrl lifts the up cascodes'
gate above about 0.7 V, and a follower in its own well lowers the down
cascodes' gate below about 0.45 V, which keeps that swing and the offset
flat. The up current still falls by 4 % at 0.9 V and 1.14 V for lack of
headroom, and the dump buffer's error is largest there (-40.8 mV at slow),
which the slow corner's +4.5 ps includes. The pulsed gain exceeds Icp by
9 to 16 %, so the model takes the gain at each vctrl from this bench.

The whole bench took 81, 111 and 118 CPU seconds at tt, slow and fast on
the 13-unit pump, the crossing's operating point included, and about 70 to
80 s a corner of wall time on one thread on the six-unit pump, so measure()
alone stays inside two minutes a corner.
