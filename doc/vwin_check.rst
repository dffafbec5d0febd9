Window comparator check
=======================

The window comparator (circuits/vwin.spice) tells the controller whether
vctrl lies between a quarter and three quarters of vdd. A 480 kOhm rhigh
string from vdd, switched off at its bottom while en is low, gives each
threshold as a pair of taps 4 kOhm (vdd/120) apart, and each comparator's
own output picks the tap, which sets the hysteresis. The low threshold has a
PMOS-input comparator and the high one an NMOS-input comparator, each with
vctrl on the diode side of its input pair, and a 0.4 pF MIM capacitor on
each tap holds the reference still while the tap switches change over. The
bias is a 1 uA resistor reference, and vwin is the AND of both comparators
and en. With en low the block draws no static current and only gate and
junction leakage reaches vctrl.

Bench
-----

``make vwin-check`` runs ``signoff sim signoff/overquadclock.toml vwin`` at
tt, slow and fast. The bench has no row of the specification, so the whole
sign-off run does not run it. It ramps vctrl slowly up and down through both
thresholds, measures the supply with en high and low, the standby leakage
into vctrl over 0.3 to 0.9 V at the corner and at the fast, hot, low-supply
crossing (fast devices, 105 °C, 1.14 V), and the charge that each output
transition and each en edge moves on vctrl fed through 20.2 kOhm into the
loop filter. It fails when a trip point leaves vdd/4 or 3·vdd/4 by more than
3 % of vdd, when a hysteresis is under 2 mV or over 30 mV, when the standby
leakage passes 0.3 nA, or when the output does not switch.

Results
-------

Schematic, from make vwin-check's bench run on commit 52f7c86 (signoff sim
at each corner, 2026-12-22). Trip points are in V, the leakage at the
crossing is the worst over vctrl 0.3 to 0.9 V, and kicks are the peak and
the net step on vctrl.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - low threshold, rising and falling (V)
     - 0.3063, 0.2951
     - 0.2910, 0.2804
     - 0.3219, 0.3100
   * - high threshold, rising and falling (V)
     - 0.9057, 0.8947
     - 0.8605, 0.8500
     - 0.9510, 0.9392
   * - worst trip error (% of vdd)
     - 0.53
     - 0.53
     - 0.55
   * - hysteresis, low and high (mV)
     - 11.2, 11.1
     - 10.6, 10.4
     - 11.9, 11.8
   * - supply with en high (uA)
     - 6.47
     - 5.68
     - 8.20
   * - supply with en low (nA)
     - 0.36
     - 0.90
     - 0.69
   * - standby leakage into vctrl (pA)
     - -0.6
     - -0.2
     - -1.3
   * - standby leakage at the crossing (pA)
     - -3.5
     - -3.5
     - -3.5
   * - decision kick, peak and net (uV)
     - 4.4, 1.2
     - 3.1, 0.8
     - 6.7, 1.5
   * - en edges, peak and net (uV)
     - 386, 17
     - 311, 12
     - 481, -36
   * - output valid after en (ns)
     - 54
     - 63
     - 42

The leakage at the crossing is under 4 pA against the pump's 3.14 nA there,
so the standby budget of 5 mV in 20 us is unchanged. With vctrl just above
the upper threshold, vwin can read high for up to about 300 ns after en
rises, because the taps start from vdd (hand decks, design notes). The
controller does not use vwin before the first window after a release ends,
more than 400 ns after vco_en. No mismatch run was made.
