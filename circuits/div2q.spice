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
* mirror amplifier
* the tail sets the slew of amp and so the delay, hence its length
xtail tail bias vss vss sg13_lv_nmos w=6u l=0.26u ng=3 $ about 0.26 ma, twice the area of a 0.13 um tail
xinp mirror inp tail vss sg13_lv_nmos w=4u l=0.13u ng=4 $ input offset is a few fs of delay, so kept small for the latch
xinn amp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=4 $ input offset is a few fs of delay, so kept small for the latch
xmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 $ headroom for the pair at slow
xsource amp mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 $ matches the mirror diode

* inverter biased at its own trip point
xcouple amp gate cap_cmim w=6u l=6u $ 55 ff against about 15 ff of gate
xfeedback gate mid vss rhigh w=0.5u l=6.1u b=0 $ 20 kohm, carries no dc current
xfoot foot en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ wide so it hardly degenerates the inverter
xinvn mid gate foot vss sg13_lv_nmos w=2u l=0.13u ng=2 $ offset moves the edge 0.07 ps/mv, so no smaller
xinvp mid gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 $ 2 to 1 puts the trip point near vdd/2

* output
xoutn out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ drives about 15 ff with 20 ps edges
xoutp out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 $ drives about 15 ff with 20 ps edges
.ends div2q_converter

.subckt div2q vdd vss ib en ckp ckn i ib_ q qb ck0 ck90 ck180 ck270
* enable
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic load only
xenbp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ logic load only

* bias
* ib charges the bias and coupling caps only through a 10x copy, so the latch tails reach their
* current within about 4 ns of en instead of 30 ns.
xref ib ib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 0.3 um is the narrowest finger drawn
xcopy copy ib vss vss sg13_lv_nmos w=3u l=0.13u ng=10 $ ten times the reference, 0.1 ma
xcopyon pgate en copy vss sg13_lv_nmos w=2u l=0.13u ng=2 $ a few mv drop at 0.1 ma
xpoff pgate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds the pmos pair off in standby
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 $ mirror, 25 ua/um
xpsource bias pgate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 $ matches the diode
xbiasdiode bias bias vss vss sg13_lv_nmos w=1.5u l=0.13u ng=5 $ 0.3 um fingers hold the old diode's vgs at slow, 9.5 ghz needs it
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
