.subckt vco vdd vss vtail vctrl band4 band3 band2 band1 band0 en tankp tankn
xcoil vdd vss tankp tankn coil
xbank vdd vss band4 band3 band2 band1 band0 tankp tankn capbank
xfix tankp tankn cap_cmim w=11.1u l=11.1u $ 190 ff, takes the place of half the pairs' capacitance

* cross-coupled pairs
* the pairs' capacitance moves with amplitude, process and temperature, so
* they are as small as the tail's headroom allows (about 0.18 v at slow)
xmnp tankp tankn tail vss sg13_lv_nmos w=48u l=0.25u ng=24 $ two thirds of the first cut, headroom at slow
xmnn tankn tankp tail vss sg13_lv_nmos w=48u l=0.25u ng=24 $ two thirds of the first cut, headroom at slow
xmpp tankp tankn vdd vdd sg13_lv_pmos w=104u l=0.13u ng=52 $ half the first cut, about twice the nmos width
xmpn tankn tankp vdd vdd sg13_lv_pmos w=104u l=0.13u ng=52 $ half the first cut, about twice the nmos width

* tail and enable
xtail tail vtail foot vss sg13_lv_nmos w=96u l=0.5u ng=16 $ 3 ma at vtail = 0.6 v, long for output resistance
xen foot en vss vss sg13_lv_nmos w=80u l=0.13u ng=16 $ about 10 mv drop at 1.2 ma

* varactors
* an nmos with drain and source on vctrl is the varactor, because the kit's
* accumulation varactor stops a transient above 50 c. three segments a side,
* biased at vdd, 0.79 vdd and 0.58 vdd, spread their c-v steps over 0.3 to
* 0.9 v. the bias resistors are low so that a vctrl step settles within 1 ns
xchp tankp gatehp cap_cmim w=8u l=8u $ about 3 times the varactor maximum
xchn tankn gatehn cap_cmim w=8u l=8u $ about 3 times the varactor maximum
xvhp vctrl gatehp vctrl vss sg13_lv_nmos w=8u l=0.3u ng=4 rfmode=1 $ longer, so its step sits higher; small, it peaks at fast
xvhn vctrl gatehn vctrl vss sg13_lv_nmos w=8u l=0.3u ng=4 rfmode=1 $ longer, so its step sits higher; small, it peaks at fast
xrhp gatehp vhigh vss rppd w=0.5u l=9.6u b=0 $ 5 kohm, follows a vctrl step within 1 ns
xrhn gatehn vhigh vss rppd w=0.5u l=9.6u b=0 $ 5 kohm, follows a vctrl step within 1 ns

xcmp tankp gatemp cap_cmim w=7u l=7u $ about 3 times the varactor maximum
xcmn tankn gatemn cap_cmim w=7u l=7u $ about 3 times the varactor maximum
xvmp vctrl gatemp vctrl vss sg13_lv_nmos w=10.5u l=0.18u ng=3 rfmode=1 $ fills the dip between the others
xvmn vctrl gatemn vctrl vss sg13_lv_nmos w=10.5u l=0.18u ng=3 rfmode=1 $ fills the dip between the others
xrmp gatemp vmid vss rppd w=0.5u l=9.6u b=0 $ 5 kohm
xrmn gatemn vmid vss rppd w=0.5u l=9.6u b=0 $ 5 kohm

xclp tankp gatelp cap_cmim w=8.5u l=8.5u $ about 3 times the varactor maximum
xcln tankn gateln cap_cmim w=8.5u l=8.5u $ about 3 times the varactor maximum
xvlp vctrl gatelp vctrl vss sg13_lv_nmos w=16u l=0.18u ng=4 rfmode=1 $ largest, the low end flattens at slow
xvln vctrl gateln vctrl vss sg13_lv_nmos w=16u l=0.18u ng=4 rfmode=1 $ largest, the low end flattens at slow
xrlp gatelp vlow vss rppd w=0.5u l=9.6u b=0 $ 5 kohm
xrln gateln vlow vss rppd w=0.5u l=9.6u b=0 $ 5 kohm

* segment bias
xhighen vhigh enb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ 0.5 mv drop at the chain's 6 ua
xrtop vhigh vmid vss rppd w=0.5u l=80.8u b=0 $ 42 kohm, 6 ua through the chain
xrmid vmid vlow vss rppd w=0.5u l=80.8u b=0 $ 42 kohm, vmid = 0.79 vdd
xrbot vlow divfoot vss rppd w=0.5u l=223u b=0 $ 116 kohm, vlow = 0.58 vdd
xdiven divfoot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ no divider current with en low
xenbp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum inverter
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter

* standby hold
* in standby the chain is cut at both ends and these two resistors hold every
* varactor gate near 0.6 vdd. gates left at vdd tunnel into vctrl through the
* channel, about 5 na at 0.3 v with fast devices at 105 c
xholdup vdd vhigh vss rhigh w=0.5u l=249u b=0 $ 0.74 mohm, gates at 0.62 vdd in standby
xholddn divfoot vss vss rhigh w=0.5u l=338u b=0 $ 1 mohm, 0.6 ua in standby
.ends vco
