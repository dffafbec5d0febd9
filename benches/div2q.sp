div2q divide range: the block alone, sine-driven at 7.0, 8.0, 9.0 and 9.5 GHz and loaded as in the IP
* Run by hand from benches/ with the kit's .spiceinit beside it, it simulates tt at 27 C; signoff
* replaces the corner libraries, the cells, the temperature and vdd. benches/div2q.py counts the
* divide errors in the four tables that it writes.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/div2q.spice
.include ../circuits/ptat.spice
.include ../circuits/cmldrv.spice
.include ../circuits/tspc.spice
.include ../circuits/div16.spice

.param vdd=1.2 mhz=8000

* clock drive
* 0.55 V differential peak at every corner and temperature, the lowest regulated tank amplitude
* on record: the vco bench's 0.639 V at slow and 105 C (band 31), less the core decks' drop from
* 105 C to -40 C at ss (+5.2 % to -9.0 % about 27 C). Each corner's own amplitude is higher.
* The common mode is the oscillating tank's at tt, 0.85 V. The coupling capacitors block it, so
* it only sets the bias across the MIM.
* Each side is driven through 200 ohm, about half the tank's differential loss resistance at
* 8 GHz (0.7 nH at a Q of 11), so the divider's kickback reaches its own inputs.
.param amplitude=0.55 common=0.85
vsourcep sourcep 0 dc {common} sin({common} {amplitude / 2} {mhz * 1e6} 0 0 0)
vsourcen sourcen 0 dc {common} sin({common} {amplitude / 2} {mhz * 1e6} 0 0 180)
rsourcep sourcep tankp 200
rsourcen sourcen tankn 200

* supply, bias and controls
* the ptat is on from the operating point, and div_en rises at 2 ns. fb_rstn
* is released with div_en, so div16 and the dummies toggle through the counted window as in lock.
vdd vdd 0 {vdd}
vpd pd 0 0
ven div_en 0 pwl(0 0 2n 0 2.05n {vdd})
vrstn fb_rstn 0 pwl(0 0 2n 0 2.05n {vdd})
xptat vdd 0 pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2 ptat
vsinkvco ib_vco 0 0.5
vsinkaac ib_aac 0 0.5

* block and its loads, as in the IP
xdiv2q vdd 0 ib_cml0 div_en tankp tankn i ib_ q qb ck0 ck90 ck180 ck270 div2q
xdrvi vdd 0 ib_cml1 div_en i ib_ iout_p iout_n cmldrv
xdrvq vdd 0 ib_cml2 div_en q qb qout_p qout_n cmldrv
xdiv16 vdd 0 ck0 fb_rstn fb div16
xcounter vdd 0 ck90 counter_input
xdummy180 vdd 0 ck180 fb_rstn dummy180 dummy180b tspc
xdummy270 vdd 0 ck270 fb_rstn dummy270 dummy270b tspc

* the ripple counter's clock pin inverter and the inverter it drives, as in circuits/ripple.spice
* (tests/test_div2q.py holds the two files together). The rest of the counter sits behind them
* and does not load ck90.
.subckt counter_input vdd vss clk
xmpb clock_in clk vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
xmnb clock_in clk vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1
xmpk1 clock_buffer clock_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmnk1 clock_buffer clock_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends counter_input

* latch noise
* a noiseless transient holds the balanced latches balanced while the bias rises, far longer than
* noise lets them. Each output carries its 420 ohm load's thermal noise at 27 C over 50 GHz, a
* seeded sequence, 0.6 mV rms against the 0.4 V swing.
inoisei vdd i dc 0 trrandom(2 10p 0 1.4u 0)
inoiseib vdd ib_ dc 0 trrandom(2 10p 0 1.4u 0)
inoiseq vdd q dc 0 trrandom(2 10p 0 1.4u 0)
inoiseqb vdd qb dc 0 trrandom(2 10p 0 1.4u 0)

* top level wire estimates
xwtankp tankp 0 cparasitic c=10f
xwtankn tankn 0 cparasitic c=10f
xwibcml0 ib_cml0 0 cparasitic c=20f
xwibcml1 ib_cml1 0 cparasitic c=30f
xwibcml2 ib_cml2 0 cparasitic c=30f
xwi i 0 cparasitic c=8f
xwib ib_ 0 cparasitic c=8f
xwq q 0 cparasitic c=8f
xwqb qb 0 cparasitic c=8f
xwck0 ck0 0 cparasitic c=4f
xwck90 ck90 0 cparasitic c=4f
xwck180 ck180 0 cparasitic c=4f
xwck270 ck270 0 cparasitic c=4f
xwfb fb 0 cparasitic c=10f

.options method=trap

.control
set num_threads=1
set wr_singlescale
set numdgt=12

* one run a frequency, each with at least 50 steps an input cycle
foreach frequency 7000 8000 9000 9500
  alterparam mhz = $frequency
  reset
  let step = 1 / (50 * $frequency * 1e6)
  save v(vdd) v(div_en) v(sourcep) v(sourcen) v(tankp) v(tankn) v(ck0) v(ck90) v(ck180) v(ck270)
  tran 1p 33n 0 $&step
  wrdata div2q_{$frequency}mhz.txt v(vdd) v(div_en) v(sourcep) v(sourcen) v(tankp) v(tankn) v(ck0) v(ck90) v(ck180) v(ck270)
  destroy all
end
.endc
.end
