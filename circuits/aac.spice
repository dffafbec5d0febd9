.subckt aac vdd vss ib ibtail en fast tankp tankn vtail
* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic inverter
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic inverter

* bias inputs
* the series switches open in standby, so the ptat outputs stop instead of
* pouring into switches to vss; they are wide because their source sits near 0.5 v
xinib ib en nbias vss sg13_lv_nmos w=4u l=0.13u ng=1 $ under 30 mv drop at slow and cold
xdib nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit, 10 ua, w/l 4 for low saturation voltage
xinbt ibtail en ntail vss sg13_lv_nmos w=4u l=0.13u ng=1 $ under 30 mv drop at slow and cold
xdibt ntail ntail vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit, 10 ua
xoffnb nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch
xoffnt ntail enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch

* pmos bias
xsnp pbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit
xdp pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ unit, w/l 8 leaves the injector 0.1 v of headroom
xoffpb pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch

* rectifier and c-r-c filter
xrec1 vdd tankp rect vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ about 4 ff on the tank with the taps
xrec2 vdd tankn rect vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ about 4 ff on the tank with the taps
xsrec rect nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit
xc1 rect vss cap_cmim w=11.5u l=11.5u $ 0.2 pf, ripple at twice the tank frequency
xrrec rect mid vss rppd w=0.5u l=125u b=0 $ 65 kohm, 65 ns with c2
xhold mid hold filt vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, little charge injection into c2
* c2 returns to the replica output rather than vss, so the held charge is the
* amplitude error alone and a tank common-mode shift reaches both amplifier
* inputs at once; a bench that presets filt by .ic must preset ref too
xc2 filt zero cap_cmim w=25.8u l=25.8u $ 1 pf, dominant pole near 1.9 mhz with rrec and rzero
* the zero keeps the loop damped through the bypass. at slow devices and cold
* the switch has up to 8 kohm at vtail, which with ctail puts a pole near 5 mhz
xrzero zero ref vss rppd w=0.5u l=38u b=0 $ 20 kohm, zero near 8 mhz with c2

* reference, a replica follower on the tank common mode raised by iref rref
* rref and the taps are rhigh, whose resistance falls about as fast as the ptat
* current rises, so the set point stays near flat from -40 to 105 c. on rppd it
* followed absolute temperature
xtapp tankp cm vss rhigh w=0.5u l=6.1u b=0 $ 20 kohm, about 1 % of the tank loss
xtapn tankn cm vss rhigh w=0.5u l=6.1u b=0 $ 20 kohm, about 1 % of the tank loss
xrref cm refgate vss rhigh w=0.5u l=3.6u b=0 $ 12 kohm, with the taps sets 0.3 v peak a side
xinj refgate pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ unit
xcg refgate vss cap_cmim w=8.2u l=8.2u $ 0.1 pf, 3 ns against the common-mode ripple
xrep vdd refgate ref vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ copy of one rectifier device
xsrep ref nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit

* error amplifier, first stage
xta1 tail1 pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ unit
xpa outf filt tail1 vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ w/l 32 for gain, large area against flicker
xpb outr ref tail1 vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ w/l 32 for gain, large area against flicker
xrla outf vss vss rppd w=0.5u l=96u b=0 $ 50 kohm, stage gain about 5
xrlb outr vss vss rppd w=0.5u l=96u b=0 $ 50 kohm, stage gain about 5

* error amplifier, second stage
xta2 tail2 pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ two units
xqa steer outf tail2 vdd sg13_lv_pmos w=8u l=0.25u ng=2 $ w/l 32, as the first stage
xqb vss outr tail2 vdd sg13_lv_pmos w=8u l=0.25u ng=2 $ w/l 32, as the first stage
xdst steer steer vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ mirror input
xsub gate steer vss vss sg13_lv_nmos w=12u l=0.5u ng=6 $ six times, takes 0 to 120 ua from the base

* ptat base into the tail diode
* twelve times ibtail flows into the tail diode, so the start-up and largest
* tail current is ptat; the error amplifier takes back what the amplitude allows.
* eight units left band 31 at slow with the amplifier cut off
xsbt ptail ntail vss vss sg13_lv_nmos w=4u l=1u ng=2 $ unit
xdpt ptail ptail vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ unit, short for a fast restart
xoffpt ptail en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch
xbase gate ptail vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 $ twelve units, 120 ua
xdtail gate gate vss vss sg13_lv_nmos w=3u l=0.5u ng=1 $ a thirty-second of the 96 um vco tail
xoffg gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ diode off in standby

* tail gate filter
* the rc is the loop's dominant pole, far below the pll bandwidth, so the
* amplifier's wideband noise never reaches the tail. vtail floats in standby
* and keeps most of its charge for the restart
xrtail gate sgate vss rppd w=0.5u l=2500u b=0 $ 1.3 mohm, 30 khz with ctail
xstail sgate en vtail vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ opens in standby, small for little leakage
xctail vtail vss cap_cmim w=52u l=52u $ 4 pf, its pole with the diode stays above the fast loop's crossing
* the bypass shorts the resistor while fast and hold are both high.
* the switch is complementary because vtail reaches 0.6 v at slow and 1.14 v,
* and each half has a half-size dummy that takes up its channel charge
xfn gate bypass vtail vss sg13_lv_nmos w=4u l=0.13u ng=1 $ with xfp well under the diode's 1/gm
xfp gate bypassb vtail vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the nmos for the weaker holes
xdumn vtail bypassb vtail vss sg13_lv_nmos w=2u l=0.13u ng=1 $ dummy, half of xfn
xdump vtail bypass vtail vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ dummy, half of xfp

* bypass control
* open is cleared while fast is high and charges through rope once it falls,
* so the switch opens some 30 ns after fast, when the search's last band
* switch has settled through it, and its gate ramps down slowly
xrope fastb open vss rppd w=0.5u l=192u b=0 $ 100 kohm, with cope about 30 ns to the nor threshold
xcope open vss cap_cmim w=16.3u l=16.3u $ 0.4 pf
xclr open fast vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ clears open within a few ns of fast
xfastp fastb fast vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic inverter
xfastn fastb fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic inverter
xnorp1 norm open vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ long against crowbar current on the slow input
xnorp2 bypass holdb norm vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nor with holdb keeps the switch open in standby
xnorn1 bypass open vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long against crowbar current on the slow input
xnorn2 bypass holdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor with holdb
xlatep bypassb bypass vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic inverter
xlaten bypassb bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic inverter

* hold delay
* in standby the tank sits at vdd and the rectifier follows it up, so the hold
* switch closes only once the restarted oscillator has pulled rect back down.
* it opens at once on standby
xrdel en late vss rppd w=0.5u l=635u b=0 $ 330 kohm, with cdel about 15 ns to the inverter threshold
xcdel late vss cap_cmim w=6.5u l=6.5u $ 65 ff
xdelp lateb late vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long against crowbar current on the slow input
xdeln lateb late vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long against crowbar current on the slow input
xholdp1 holdm lateb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nor of lateb and enb
xholdp2 hold enb holdm vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nor of lateb and enb
xholdn1 hold lateb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of lateb and enb
xholdn2 hold enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nor of lateb and enb
xholdbp holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic inverter
xholdbn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic inverter
.ends aac
