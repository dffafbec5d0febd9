.subckt ptat vdd vss pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2
* power-down inverter
xinvp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic inverter
xinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic inverter

* weak-inversion core, k = 8, 5 ua a branch
xm1 ngate ngate vss vss sg13_lv_nmos w=10u l=1u ng=2 $ w/l 10 keeps 5 ua in weak inversion
xm2 drain2 ngate source2 vss sg13_lv_nmos w=80u l=1u ng=16 $ eight units of m1
xrb source2 vss vss rppd w=1u l=62u b=0 $ 16 kohm, n vt ln 8 over 5 ua
xm3 ngate pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ unit mirror
xm4 pgate pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ unit mirror

* start-up
* while the core runs, the copy holds kick high and xkick is off; with the core
* stopped the leak pulls kick low and xkick feeds m1
xsense kick pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ two units, five times the leak
xleak kick pdb vss vss sg13_lv_nmos w=0.3u l=30u ng=1 $ about 2 ua at fast and cold
xkick ngate kick vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ small, the core takes over

* power-down
xoffp pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ switch
xoffn ngate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch
* m2 leaks 1.5 ua at fast and hot with its gate at vss, so its drain is opened too
xcut pgate pdb drain2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ a few mv drop at 5 ua
xoffk kick pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeps the start-up off

* outputs, two units each
xovco ib_vco pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 ua
xoaac ib_aac pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 ua
xocml0 ib_cml0 pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 ua
xocml1 ib_cml1 pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 ua
xocml2 ib_cml2 pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 10 ua
.ends ptat
