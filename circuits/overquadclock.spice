.subckt overquadclock vdd vss ref_in ref_en pd vco_en div_en cp_en cp_preset aac_fast
+ band4 band3 band2 band1 band0 fb_rstn cnt_mark cnt_clr
+ clk count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ countb11 countb10 countb9 countb8 countb7 countb6 countb5 countb4 countb3 countb2 countb1 countb0
+ vctrl vwin iout_p iout_n qout_p qout_n

* bias
xptat vdd vss pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2 ptat

* oscillator with amplitude control
xaac vdd vss ib_aac ib_vco vco_en aac_fast tankp tankn vtail aac
xvco vdd vss vtail vctrl band4 band3 band2 band1 band0 vco_en tankp tankn vco

* quadrature divider and output drivers
xdiv2q vdd vss ib_cml0 div_en tankp tankn i ib_ q qb ck0 ck90 ck180 ck270 div2q
xdrvi vdd vss ib_cml1 div_en i ib_ iout_p iout_n cmldrv
xdrvq vdd vss ib_cml2 div_en q qb qout_p qout_n cmldrv

* feedback divider, band counter and dummies on the unused phases
xdiv16 vdd vss ck0 fb_rstn fb div16
xripple vdd vss ck90 cnt_mark cnt_clr count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0
+ countb11 countb10 countb9 countb8 countb7 countb6 countb5 countb4 countb3 countb2 countb1 countb0 ripple
xdummy180 vdd vss ck180 fb_rstn dummy180 dummy180b tspc
xdummy270 vdd vss ck270 fb_rstn dummy270 dummy270b tspc

* reference, detector, pump and filter
* div16 and the detector leave reset on fb_rstn, which the benches release on
* a reference edge in place of the retiming of cp_en, so cp_en has no load here.
xrefbuf vdd vss ref_in ref_en ref clk refbuf
xpfd vdd vss ref fb fb_rstn up upb dn dnb pfd
xcp vdd vss vco_en cp_preset up upb dn dnb vctrl cp
xlf vdd vss vctrl lf

* vctrl window for the lock detector
xvwin vdd vss vco_en vctrl vwin vwin

* estimated wire loads
* i, ib_, q and qb carry div2q's own 3 ff as well, since its schematic has no wire estimates
* once drawn and the sign-off benches still simulate the schematic
xwtankp tankp vss cparasitic c=10f
xwtankn tankn vss cparasitic c=10f
xwvtail vtail vss cparasitic c=5f
xwvctrl vctrl vss cparasitic c=20f
xwibvco ib_vco vss cparasitic c=20f
xwibaac ib_aac vss cparasitic c=20f
xwibcml0 ib_cml0 vss cparasitic c=20f
xwibcml1 ib_cml1 vss cparasitic c=30f
xwibcml2 ib_cml2 vss cparasitic c=30f
xwi i vss cparasitic c=8f
xwib ib_ vss cparasitic c=8f
xwq q vss cparasitic c=8f
xwqb qb vss cparasitic c=8f
xwck0 ck0 vss cparasitic c=4f
xwck90 ck90 vss cparasitic c=4f
xwck180 ck180 vss cparasitic c=4f
xwck270 ck270 vss cparasitic c=4f
xwref ref vss cparasitic c=10f
xwfb fb vss cparasitic c=10f
xwup up vss cparasitic c=5f
xwupb upb vss cparasitic c=5f
xwdn dn vss cparasitic c=5f
xwdnb dnb vss cparasitic c=5f
.ends overquadclock
