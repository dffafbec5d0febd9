.subckt vco vdd vss vtail vctrl band4 band3 band2 band1 band0 en tankp tankn
xcoil vdd vss tankp tankn coil
xbank vdd vss band4 band3 band2 band1 band0 tankp tankn capbank
xfix tankp tankn cap_cmim w=4u l=4u $ trims the top band to 8.6 ghz

* cross-coupled pairs
* both pairs are wide and near threshold so that the tail keeps about 0.3 v
* at 1.14 v; their capacitance takes the place of a fixed tank capacitor
xmnp tankp tankn tail vss sg13_lv_nmos w=72u l=0.25u ng=36 $ l = 0.25 um, most current per area at low vgs
xmnn tankn tankp tail vss sg13_lv_nmos w=72u l=0.25u ng=36 $ l = 0.25 um, most current per area at low vgs
xmpp tankp tankn vdd vdd sg13_lv_pmos w=208u l=0.13u ng=104 $ about 3 times the nmos width for equal vgs
xmpn tankn tankp vdd vdd sg13_lv_pmos w=208u l=0.13u ng=104 $ about 3 times the nmos width for equal vgs

* tail and enable
xtail tail vtail foot vss sg13_lv_nmos w=96u l=0.5u ng=16 $ 3 ma at vtail = 0.6 v, long for output resistance
xen foot en vss vss sg13_lv_nmos w=80u l=0.13u ng=16 $ about 10 mv drop at 1.2 ma

* varactors
* an nmos with drain and source on vctrl is the varactor, because the kit's
* accumulation varactor stops a transient above 50 c. two segments a side,
* biased at vdd and 0.67 vdd, spread the c-v step over 0.3 to 0.9 v
xchp tankp gatehp cap_cmim w=9u l=9u $ about 3 times the varactor maximum
xchn tankn gatehn cap_cmim w=9u l=9u $ about 3 times the varactor maximum
xvhp vctrl gatehp vctrl vss sg13_lv_nmos w=14u l=0.25u ng=4 rfmode=1 $ longer, so its step sits higher
xvhn vctrl gatehn vctrl vss sg13_lv_nmos w=14u l=0.25u ng=4 rfmode=1 $ longer, so its step sits higher
xrhp gatehp vdd vss rppd w=0.5u l=48u b=0 $ 25 kohm, light load on the tank
xrhn gatehn vdd vss rppd w=0.5u l=48u b=0 $ 25 kohm, light load on the tank

xclp tankp gatelp cap_cmim w=9u l=9u $ about 3 times the varactor maximum
xcln tankn gateln cap_cmim w=9u l=9u $ about 3 times the varactor maximum
xvlp vctrl gatelp vctrl vss sg13_lv_nmos w=21u l=0.18u ng=6 rfmode=1 $ fingers near 4 um give the best q
xvln vctrl gateln vctrl vss sg13_lv_nmos w=21u l=0.18u ng=6 rfmode=1 $ fingers near 4 um give the best q
xrlp gatelp vlow vss rppd w=0.5u l=48u b=0 $ 25 kohm, light load on the tank
xrln gateln vlow vss rppd w=0.5u l=48u b=0 $ 25 kohm, light load on the tank

* low segment bias
xrtop vdd vlow vss rppd w=0.5u l=127u b=0 $ 66 kohm, with the bottom 6 ua
xrbot vlow divfoot vss rppd w=0.5u l=257u b=0 $ 134 kohm, vlow = 0.67 vdd
xdiven divfoot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ no divider current with en low
.ends vco
