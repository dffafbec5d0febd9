.subckt div2q_latch vdd vss clock bias d db q qb
* the track tail is the clock device and swings class ab about the mirror bias, so only two devices
* stand under the load. the hold tail is biased only, which halves the tank load.
xtrack track clock vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ sized to the 20 ff input budget per clock side
xhold hold bias vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ keeps the cross pair gain above one at slow

xdatap qb d track vss sg13_lv_nmos w=12u l=0.13u ng=6 $ low density for gm/id near 9
xdatan q db track vss sg13_lv_nmos w=12u l=0.13u ng=6 $ low density for gm/id near 9
xholdp qb q hold vss sg13_lv_nmos w=12u l=0.13u ng=6 $ matches the data pair load
xholdn q qb hold vss sg13_lv_nmos w=12u l=0.13u ng=6 $ matches the data pair load

xloadp vdd q vss rppd w=2u l=3u b=0 $ about 420 ohm, 0.4 v pp a side at 8 ghz
xloadn vdd qb vss rppd w=2u l=3u b=0 $ about 420 ohm, 0.4 v pp a side at 8 ghz
.ends div2q_latch

.subckt div2q_converter vdd vss bias en inp inn out
* differential to single ended
xtail tail bias vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ 0.21 ma at typical, slews the mirror output 0.6 v at slow
xinp mirror inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ small to spare the latch load
xinn amp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ small to spare the latch load
xmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ headroom for the input pair at slow
xsource amp mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ matches the mirror diode

* each stage pair is ac coupled and centered on its own trip point by a feedback resistor, so duty and
* phase do not follow the mirror output level, which moves about 0.2 v over the corners.
xfoot foot en vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ cuts the self biased stages in standby

* first stage pair
xcouple1 amp gate1 cap_cmim w=6u l=6u $ 55 ff against a 9 ff gate
xfeedback1 gate1 mida1 vss rppd w=0.5u l=39u b=0 $ 20 kohm, corner well below 3.5 ghz
xpark1 mida1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, holds the stage in standby
xinv1an mida1 gate1 foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ fan out one chain
xinv1ap mida1 gate1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ 2 to 1 gains more at slow than 3 to 1
xinv1bn midb1 mida1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ fan out one chain
xinv1bp midb1 mida1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ same ratio as the first inverter

* second stage pair
xcouple2 midb1 gate2 cap_cmim w=6u l=6u $ 55 ff against a 9 ff gate
xfeedback2 gate2 mida2 vss rppd w=0.5u l=39u b=0 $ 20 kohm, corner well below 3.5 ghz
xpark2 mida2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, holds the stage in standby
xinv2an mida2 gate2 foot vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ fan out one chain
xinv2ap mida2 gate2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 $ same ratio as the first inverter
xinv2bn out mida2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ drives the 10 ff load with 20 ps edges at typical
xinv2bp out mida2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ drives the 10 ff load with 20 ps edges at typical
.ends div2q_converter

.subckt div2q vdd vss ib en ckp ckn i ib_ q qb ck0 ck90 ck180 ck270
* enable
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic load only
xenbp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic load only

* bias
xref ib ib vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ narrow on purpose, 50 ua/um puts the clocked tails in class ab
xpassn bias en ib vss sg13_lv_nmos w=1u l=0.13u ng=1 $ carries no dc current
xpassp bias enb ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ passes the bias at slow where the nmos alone does not
xoff bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pulls every tail gate low in standby
xdecouple bias vss cap_cmim w=10u l=10u $ 150 ff soaks the clock kickback through the bias resistors

* the tank drives only the track tails. the bottom plate of each coupling cap faces the tail gate,
* so its parasitic does not add to the tank load.
xcouplep ckp clockp cap_cmim w=10u l=10u $ 150 ff, 0.85 of the tank swing reaches the gate
xcouplen ckn clockn cap_cmim w=10u l=10u $ 150 ff, 0.85 of the tank swing reaches the gate
xbiasp clockp bias vss rppd w=0.5u l=20u b=0 $ 10 kohm, corner near 100 mhz
xbiasn clockn bias vss rppd w=0.5u l=20u b=0 $ 10 kohm, corner near 100 mhz

* master gives i, slave gives q
xmaster vdd vss clockp bias qb q i ib_ div2q_latch
xslave vdd vss clockn bias i ib_ q qb div2q_latch

* converters
xconv0 vdd vss bias en i ib_ ck0 div2q_converter
xconv90 vdd vss bias en q qb ck90 div2q_converter
xconv180 vdd vss bias en ib_ i ck180 div2q_converter
xconv270 vdd vss bias en qb q ck270 div2q_converter

.ends div2q
