Release run
===========

On leaving standby the controller raises vco_en, and the top level ties the
pump's bias_en to it, so the pump's bias, its V-I stage and its mid-supply
divider start with the oscillator. Eight clk cycles later div16, the detector
(fb_rstn) and cp_en are released on a reference edge. The detector's reset
keeps both pump switches off until then, so the pump's currents flow into the
dump node while they settle, and the first reference cycle meets a pump that
is already balanced. The pump has no enable of its own beyond bias_en.

The release run checks this on transistors. It runs outside CI with
``make release-run`` (``signoff sim checks/release.toml release_run --corner
tt,slow,fast --out build/release_run``).

Run
---

``benches/release_run.py`` simulates the reference buffer, the detector, the
pump and the filter on transistors. The oscillator and the dividers are the
phase-domain stand-in of the loop bench's settling run
(behavioural/feedback.spice), whose feedback leaves through div16's last
stage on transistors. The stand-in runs at 8 GHz at vctrl 0.45 V with
140 MHz/V, from the release on.

The run starts in standby: the filter holds 0.45 V (a lock voltage of a band
used), the pump and the detector are off, and the 250 MHz reference runs.
vco_en rises at 10 ns, and cp_en and fb_rstn rise together 32 reference
periods (8 clk cycles, 128 ns) later. A first run with vctrl held by a source
finds the stand-in's first feedback edge, and the reference is then placed so
that the first reference edge after the release leads it by one
quadrature-clock period (250 ps). The release then comes 0.23 to 0.34 ns
after the preceding reference edge at the detector, which stands in for the
retiming flop. The run prints the phase error (feedback minus reference) and
vctrl at the first ten reference edges.

The same script measures the pump's start. vctrl is held at 0.3, 0.6 and
0.9 V, the up or the down switch is held on, and bias_en rises from a standby
operating point. The start time is the time from bias_en
until the current stays within 2 % of its mean over 300 to 390 ns.

The run before the change used the pump of commit f2df42a, whose bias
followed en, through a wrapper that leaves bias_en open.

Results
-------

The figures are schematic, from the release run at each corner on the
circuits of this change and, for the lines marked before, on the pump of
commit f2df42a. vctrl is given in mV from 0.45 V.

Phase error at the first ten reference edges after the release, in ps:

======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner  pump    1      2      3      4      5      6      7      8      9      10
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      before  251.2  251.5  251.6  251.4  250.9  250.1  249.2  247.0  242.7  237.4
tt      after   250.8  250.1  247.9  243.0  237.3  229.5  221.1  211.8  202.1  191.6
slow    before  252.0  252.2  252.5  252.3  252.4  251.8  251.3  250.6  250.3  249.4
slow    after   251.4  250.8  249.2  245.4  240.8  234.5  227.7  219.8  211.3  202.1
fast    before  251.3  251.3  251.0  250.9  250.1  247.0  241.8  235.6  229.1  221.6
fast    after   250.8  249.9  246.5  240.9  233.7  224.8  215.0  204.4  193.4  181.7
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

vctrl at the same edges, in mV from 0.45 V:

======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
corner  pump    1      2      3      4      5      6      7      8      9      10
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      before  -3.7   -2.2   +0.5   +4.2   +11.0  +12.4  +20.0  +45.5  +71.3  +79.3
tt      after   +5.3   +11.8  +42.3  +67.3  +87.7  +104.4 +117.9 +128.7 +137.1 +143.5
slow    before  -2.4   -4.8   -1.1   +0.6   +4.0   +8.5   +8.5   +7.1   +8.0   +12.1
slow    after   +8.3   +6.8   +31.7  +53.6  +72.1  +87.8  +101.0 +112.0 +121.1 +128.5
fast    before  -4.8   +5.6   +2.9   +2.4   +19.4  +63.6  +84.6  +84.9  +91.4  +106.9
fast    after   +3.8   +15.5  +52.4  +81.3  +103.9 +121.6 +135.4 +145.8 +153.2 +158.1
======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

With the bias on en the pump starts with the detector, so vctrl dips first
and the phase error hardly moves for five reference cycles at tt and fast and
for all ten at slow. With the bias on bias_en the correction starts at once,
and after ten cycles the error is 45.8, 47.4 and 39.9 ps smaller at tt, slow
and fast.

=============================================  ======  ======  ======
figure                                         tt      slow    fast
=============================================  ======  ======  ======
pump start after bias_en, worst, ns            68.0    98.5    66.3
pump start before the change, worst, ns        86.0    123.5   79.7
vctrl at the release, mV                       +5.4    +8.8    +3.9
largest vctrl excursion before the release, mV +59.3   +51.1   +62.9
=============================================  ======  ======  ======

The start time is the worst of up and down at 0.3, 0.6 and 0.9 V (57.0 to
68.0 ns at tt, 74.5 to 98.5 ns at slow, 45.7 to 66.3 ns at fast), against
the 125 ns of 8 clk cycles at 256.25 MHz.

While the bias starts, vctrl rises by up to about 60 mV and falls back, and
it is still 3.9 to 8.8 mV high at the release. Hand decks outside the
repository trace most of this to xtrkc, whose well steps with vbc from 0 to
about 0.6 V under a wide gate on vctrl (at slow and 0.45 V, 8.7 mV with xtrkc
and 1.7 mV without it 128 ns after bias_en). Of that, about 4 mV is left on
C1 and the rest is still leaving C2 at the release. Holding the well near
mid-supply in standby cut C1's share to under 2.3 mV at every corner, but
the pump's currents then drifted and rippled by 1 to 3 % for hundreds of ns
and did not stay within 2 % by 390 ns at slow and fast, so it was not
taken. The design review's check of a standby release asks for vctrl to move
by under 5 mV before the first feedback edge. At the first reference edge
vctrl is 5.3, 8.3 and 3.8 mV high at tt, slow and fast, so that check is met
at fast only, while C1 alone stays under 5 mV in the hand decks.

Each corner took 1.5 to 1.6 CPU minutes, the start decks included.
