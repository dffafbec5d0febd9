.subckt other a b
r1 a b 1k
.ends

.subckt ripple vdd vss clk mark clr count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ countb11 countb10 countb9 countb8 countb7 countb6 countb5 countb4 countb3 countb2 countb1 countb0
* clock buffer
xmpb clkb clk vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 $ input matched to a tspc clk pin
xmnb clkb clk vss vss sg13_lv_nmos
+ w=1.3u l=0.13u ng=1
xmpc clearn clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmnc clearn clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* counter
x0 vdd vss clkb clearn count0 carry0 tspc
x1 vdd vss carry0 clearn count1 carry1 tspc_hold
x2 vdd vss carry1 clearn count2 carry2 tspc_hold
x3 vdd vss carry2 clearn count3 carry3 tspc_hold
x4 vdd vss carry3 clearn count4 carry4 tspc_hold
x5 vdd vss carry4 clearn count5 carry5 tspc_hold
x6 vdd vss carry5 clearn count6 carry6 tspc_hold
x7 vdd vss carry6 clearn count7 carry7 tspc_hold
x8 vdd vss carry7 clearn count8 carry8 tspc_hold
x9 vdd vss carry8 clearn count9 carry9 tspc_hold
x10 vdd vss carry9 clearn count10 carry10 tspc_hold
x11 vdd vss carry10 clearn count11 carry11 tspc_hold

xb0 vdd vss clkb clearn countb0 carry0_b tspc
xb1 vdd vss carry0_b clearn countb1 carry1_b tspc_hold
xb2 vdd vss carry1_b clearn countb2 carry2_b tspc_hold
xb3 vdd vss carry2_b clearn countb3 carry3_b tspc_hold
xb4 vdd vss carry3_b clearn countb4 carry4_b tspc_hold
xb5 vdd vss carry4_b clearn countb5 carry5_b tspc_hold
xb6 vdd vss carry5_b clearn countb6 carry6_b tspc_hold
xb7 vdd vss carry6_b clearn countb7 carry7_b tspc_hold
xb8 vdd vss carry7_b clearn countb8 carry8_b tspc_hold
xb9 vdd vss carry8_b clearn countb9 carry9_b tspc_hold
xb10 vdd vss carry9_b clearn countb10 carry10_b tspc_hold
xb11 vdd vss carry10_b clearn countb11 carry11_b tspc_hold

* wires
xwb clkb vss cparasitic c=1f $ about 10 um
xwc0 carry0 vss cparasitic c=1f $ about 10 um
xwc1 carry1 vss cparasitic c=1f $ about 10 um
xwc2 carry2 vss cparasitic c=1f $ about 10 um
xwc3 carry3 vss cparasitic c=1f $ about 10 um
xwc4 carry4 vss cparasitic c=1f $ about 10 um
xwc5 carry5 vss cparasitic c=1f $ about 10 um
xwc6 carry6 vss cparasitic c=1f $ about 10 um
xwc7 carry7 vss cparasitic c=1f $ about 10 um
xwc8 carry8 vss cparasitic c=1f $ about 10 um
xwc9 carry9 vss cparasitic c=1f $ about 10 um
xwc10 carry10 vss cparasitic c=1f $ about 10 um
xwcb0 carry0_b vss cparasitic c=1f $ about 10 um
xwcb1 carry1_b vss cparasitic c=1f $ about 10 um
xwcb2 carry2_b vss cparasitic c=1f $ about 10 um
xwcb3 carry3_b vss cparasitic c=1f $ about 10 um
xwcb4 carry4_b vss cparasitic c=1f $ about 10 um
xwcb5 carry5_b vss cparasitic c=1f $ about 10 um
xwcb6 carry6_b vss cparasitic c=1f $ about 10 um
xwcb7 carry7_b vss cparasitic c=1f $ about 10 um
xwcb8 carry8_b vss cparasitic c=1f $ about 10 um
xwcb9 carry9_b vss cparasitic c=1f $ about 10 um
xwcb10 carry10_b vss cparasitic c=1f $ about 10 um
.ends
