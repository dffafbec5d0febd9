.subckt div2q_latch vdd vss clock bias d db q qb
* the track tail is the clock device and swings class ab about the replica bias, so only two devices
* stand under the load. the hold tail is biased only, which halves the tank load.
xtrack track clock vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ sized to the 20 ff input budget per clock side
xhold hold bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ two thirds of the track tail, so the data pair overrides the hold pair

xdatap qb d track vss sg13_lv_nmos w=24u l=0.13u ng=12 $ gm r near 2 at slow and hot, and 0.25 v across the tail
xdatan q db track vss sg13_lv_nmos w=24u l=0.13u ng=12 $ gm r near 2 at slow and hot, and 0.25 v across the tail
xholdp qb q hold vss sg13_lv_nmos w=16u l=0.13u ng=8 $ regenerates at 7 ghz, lighter on the outputs than the data pair
xholdn q qb hold vss sg13_lv_nmos w=16u l=0.13u ng=8 $ regenerates at 7 ghz, lighter on the outputs than the data pair

xloadp vdd q vss rppd w=2.2u l=3u b=0 $ about 380 ohm, fast enough at 9.5 ghz with 30 ff of wire
xloadn vdd qb vss rppd w=2.2u l=3u b=0 $ about 380 ohm, fast enough at 9.5 ghz with 30 ff of wire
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

* amplifier current
xref ib ib vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ narrow, 50 ua/um
xpassn bias en ib vss sg13_lv_nmos w=1u l=0.13u ng=1 $ carries no dc current
xpassp bias enb ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ passes the bias at slow where the nmos alone does not
xoff bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the amplifier off in standby

* replica bias
* the amplifier sets the tail gates so that a quarter-scale hold half latch drops 0.29 of vdd across
* its load. the tail current then follows the load resistance instead of the ptat current, which
* rises with temperature while the latch wants no more drive when hot.
xreftop vdd target vss rppd w=0.5u l=12u b=0 $ 6 kohm, sets the 0.29 drop with the lower leg
xrefbot target refoff vss rppd w=0.5u l=29u b=0 $ 15 kohm, 57 ua through the divider at typical
xrefsw refoff en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ opens the divider in standby
xrload vdd replica vss rppd w=0.55u l=3u b=0 $ four latch loads
xrpair replica vdd rsource vss sg13_lv_nmos w=4u l=0.13u ng=1 $ a quarter of a hold pair device, fully on
xrtail rsource tailbias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ a quarter of a hold tail
xotatail otatail bias vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ 80 ua at typical, slews the tail gates up within 10 ns
xotasense mirror replica otatail vss sg13_lv_nmos w=4u l=0.5u ng=1 $ long for gain, the replica settles within 40 mv of the target
xotaref tailbias target otatail vss sg13_lv_nmos w=4u l=0.5u ng=1 $ long for gain, the replica settles within 40 mv of the target
xotamirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ wide, keeps the input pair saturated with its gates near vdd
xotasource tailbias mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches the mirror diode
xtailoff tailbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pulls every tail gate low in standby
xdecouple tailbias vss cap_cmim w=6u l=6u $ 55 ff, the clock paths' 300 ff take most of the kickback

* the tank drives only the track tails. the bottom plate of each coupling cap faces the tail gate,
* so its parasitic does not add to the tank load.
xcouplep ckp clockp cap_cmim w=10u l=10u $ 150 ff, 0.85 of the tank swing reaches the gate
xcouplen ckn clockn cap_cmim w=10u l=10u $ 150 ff, 0.85 of the tank swing reaches the gate
xbiasp clockp tailbias vss rppd w=0.5u l=20u b=0 $ 10 kohm, corner near 100 mhz
xbiasn clockn tailbias vss rppd w=0.5u l=20u b=0 $ 10 kohm, corner near 100 mhz

* master gives i, slave gives q
xmaster vdd vss clockp tailbias qb q i ib_ div2q_latch
xslave vdd vss clockn tailbias i ib_ q qb div2q_latch

* converters
* their tails take the replica bias too. on the ptat diode they fall short of full swing at slow,
* -40 c and 9.5 ghz.
xconv0 vdd vss tailbias en i ib_ ck0 div2q_converter
xconv90 vdd vss tailbias en q qb ck90 div2q_converter
xconv180 vdd vss tailbias en ib_ i ck180 div2q_converter
xconv270 vdd vss tailbias en qb q ck270 div2q_converter

.ends div2q
