.subckt cmldrv vdd vss ib en inp inn outp outn

* enable
xinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ near minimum, en is static
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ near minimum, en is static
xswitch ib en bias vss sg13_lv_nmos w=2u l=0.13u ng=1 $ about 10 mv drop at 10 ua
xclamp bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ only holds the tail gate at vss

* tail mirror
* the tail sees only 0.1 to 0.3 v, because the input common mode sits 0.15 v below vdd and
* the input capacitance limit caps the pair width. at slow it runs in triode at about 1.7 ma
* instead of the mirrored 2.4 ma, which still gives the swing.
xdiode bias bias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 $ takes ib, tail length
xtail tail bias vss vss sg13_lv_nmos w=300u l=0.3u ng=30 $ 1.9 ma at tt, wide for a low saturation voltage

* pair and loads
xpairp outn inp tail vss sg13_lv_nmos w=6.6u l=0.13u ng=2 $ widest pair under 15 ff a side at fast
xpairn outp inn tail vss sg13_lv_nmos w=6.6u l=0.13u ng=2 $ widest pair under 15 ff a side at fast
xloadp vdd outp vss rppd w=2u l=3u b=0 $ about 425 ohm, gain of 1.2 into the load at 4 ghz
xloadn vdd outn vss rppd w=2u l=3u b=0 $ about 425 ohm, gain of 1.2 into the load at 4 ghz

* 200 um route to the serializer pins, 0.2 ff/um
* the route is carried as capacitance alone, the way the layout will be extracted
xwirep outp vss cparasitic c=40f
xwiren outn vss cparasitic c=40f

.ends cmldrv
