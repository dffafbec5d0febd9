.. written by python3 -m model.drift (make drift) from the drift bench's run folders; do not edit by hand

Drift after the band search
===========================

The search picks the band at one temperature and leaves the loop to track
every later change of temperature with vctrl alone. The oscillator's
frequency at a fixed band and vctrl falls as the die warms, so a part
searched cold runs vctrl up as it warms and a part searched hot runs it down
as it cools. Lock survives while vctrl stays within the fine range (0.3 to
0.9 V) and the loop still settles within 20 ps of phase error. This record
gives how far each search temperature can move before that fails. The
controller does not search again by itself, so a part that must run over the
whole range has to be recalibrated by software (a recal write) when the
temperature has moved.

Method
------

``make drift`` runs the drift bench (``benches/drift.py``, configuration
``checks/drift.toml``) at six corners: tt at 1.2 V, ss at 1.14 V with wcs
passives and ff at 1.26 V with bcs passives, each at -40 and 105 °C. At each
corner the bench settles the amplitude loop in bands 31 and 0, interpolates
its held nodes for the other bands, and measures the tuning of every band on
the search path of a 243.75, 250 and 256.25 MHz reference at nine vctrl
points from 0.3 to 0.9 V, with the filter, the preset source, the bias delay
and the pulsed pump at the same corner. The search's windows are run on a
settled oscillator, so the tables carry no start-up transient. The preset
source is fitted as in the model bench, over 50 mV either side of its
voltage. At ss and -40 °C its pass switch sinks under 3 uA above that
voltage and the line fails, so the bench fits the side that sources current,
which is the side the search meets as the preset charges C1 from power-up.

The drift model (``model/drift.py``) then powers up the loop model on the
tables of one end, runs the band search and tracks for 4 us, moves the chosen
band's tuning linearly in temperature towards the other end over 20 us in
200 steps, and tracks for 4 us more. The pump, the filter and the preset
keep the values of the search end. Lock holds when vctrl stays within 0.3
to 0.9 V throughout and the last phase error is within 20 ps. The fraction of
the way that lock survives is bisected to 1/64 of the range (about 2.3 °C).
The window comparator trips at a quarter and three quarters of vdd, which is
0.285 and 0.855 V at 1.14 V, so a slow part flags loss of lock somewhat
before it leaves the fine range.

Results
-------

Loop model on band tables from the schematic (transistors and the kit's
passives). vctrl before is the filter's C1 voltage after lock at the search
temperature, and vctrl after is the same at the end of the whole drift.
Lock survives the whole range in none of the 12 cases. A band marked * was not on a search path at the other end, so its tuning there is interpolated in 1/f^2 from the measured bands on either side. The process of corner slow_cold is not in this record, because the pump bench's pulsed deck at vctrl 0.45 V found no operating point at slow devices, 1.14 V and -40 C (every stepping method failed), and band 31 settled with xaac.filt at -0.04 V there.

=======  ================  ===============  ====  ================  ===============  =====================  =================
process  searched at (°C)  reference (MHz)  band  vctrl before (V)  vctrl after (V)  lock survives to (°C)  lost by
=======  ================  ===============  ====  ================  ===============  =====================  =================
tt       -40               243.75           19 *  0.512             1.197            51                     vctrl above 0.9 V
tt       -40               250.00           14 *  0.622             1.197            23                     vctrl above 0.9 V
tt       -40               256.25           9 *   0.644             1.198            19                     vctrl above 0.9 V
tt       105               243.75           17 *  0.647             0.003            23                     vctrl below 0.3 V
tt       105               250.00           11 *  0.507             0.001            57                     vctrl below 0.3 V
tt       105               256.25           6 *   0.530             0.002            53                     vctrl below 0.3 V
fast     -40               243.75           24    0.592             1.259            23                     vctrl above 0.9 V
fast     -40               250.00           18 *  0.632             1.259            17                     vctrl above 0.9 V
fast     -40               256.25           12    0.565             1.259            30                     vctrl above 0.9 V
fast     105               243.75           21 *  0.629             0.002            44                     vctrl below 0.3 V
fast     105               250.00           15 *  0.661             0.001            37                     vctrl below 0.3 V
fast     105               256.25           9 *   0.597             0.001            48                     vctrl below 0.3 V
=======  ================  ===============  ====  ================  ===============  =====================  =================

Runs
----

The bench ran ``signoff sim checks/drift.toml drift`` at each corner, one
ngspice process at a time. CPU minutes are the bench's own count of its
decks. Bands 0 and 31 are measured at 0.3 V, vdd/2 and 0.9 V alone. The
interpolation check leaves out each measured band between the outer two,
interpolates it in 1/f^2 from the others and gives the worst frequency error
over its vctrl points. It estimates the error of a band marked * above,
although such a band can lie in a wider gap between measured bands.

=========  ================  =======  =========  ========================================================  =========================
corner     temperature (°C)  commit   CPU (min)  bands measured                                            interpolation check (MHz)
=========  ================  =======  =========  ========================================================  =========================
tt_cold    -40               e22c6c9  14.3       0, 8, 9, 10, 12, 13, 14, 16, 18, 19, 20, 24, 31           3.07
tt_hot     105               e22c6c9  14.4       0, 4, 5, 6, 7, 8, 10, 11, 12, 16, 17, 18, 20, 24, 31      1.70
fast_cold  -40               e22c6c9  15.0       0, 8, 10, 11, 12, 13, 14, 16, 17, 18, 20, 22, 23, 24, 31  2.33
fast_hot   105               e22c6c9  11.9       0, 8, 9, 10, 12, 14, 15, 16, 20, 21, 22, 24, 31           2.37
=========  ================  =======  =========  ========================================================  =========================

The drift model ran at commit e22c6c9 in 46 CPU seconds.
