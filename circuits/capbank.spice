.subckt capbank vdd vss band4 band3 band2 band1 band0 p n
* each switch node is held by a weak inverter of its own bit, at vss when the
* bit is high and at vdd when it is low, so an off switch sees vgs = -1.2 v
* and reverse-biased junctions at full tank swing

* bit 4
xcp4 p sp4 cap_cmim w=2.9u l=2.9u m=16 $ 16 units of 13 ff
xcn4 n sn4 cap_cmim w=2.9u l=2.9u m=16 $ 16 units of 13 ff
xsw4 sp4 band4 sn4 vss sg13_lv_nmos w=5u l=0.13u ng=2 m=16 $ unit switch q about 20 at 8 ghz
xup4 sp4 band4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up, little node capacitance
xuq4 sn4 band4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up, little node capacitance
xdp4 sp4 band4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down
xdq4 sn4 band4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down

* bit 3
xcp3 p sp3 cap_cmim w=2.9u l=2.9u m=8 $ 8 units
xcn3 n sn3 cap_cmim w=2.9u l=2.9u m=8 $ 8 units
xsw3 sp3 band3 sn3 vss sg13_lv_nmos w=5u l=0.13u ng=2 m=8 $ 8 unit switches
xup3 sp3 band3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up
xuq3 sn3 band3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up
xdp3 sp3 band3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down
xdq3 sn3 band3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down

* bit 2
xcp2 p sp2 cap_cmim w=2.9u l=2.9u m=4 $ 4 units
xcn2 n sn2 cap_cmim w=2.9u l=2.9u m=4 $ 4 units
xsw2 sp2 band2 sn2 vss sg13_lv_nmos w=5u l=0.13u ng=2 m=4 $ 4 unit switches
xup2 sp2 band2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up
xuq2 sn2 band2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up
xdp2 sp2 band2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down
xdq2 sn2 band2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down

* bit 1
xcp1 p sp1 cap_cmim w=2.9u l=2.9u m=2 $ 2 units
xcn1 n sn1 cap_cmim w=2.9u l=2.9u m=2 $ 2 units
xsw1 sp1 band1 sn1 vss sg13_lv_nmos w=5u l=0.13u ng=2 m=2 $ 2 unit switches
xup1 sp1 band1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up
xuq1 sn1 band1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up
xdp1 sp1 band1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down
xdq1 sn1 band1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down

* bit 0
xcp0 p sp0 cap_cmim w=2.9u l=2.9u $ one unit
xcn0 n sn0 cap_cmim w=2.9u l=2.9u $ one unit
xsw0 sp0 band0 sn0 vss sg13_lv_nmos w=5u l=0.13u ng=2 $ one unit switch
xup0 sp0 band0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up
xuq0 sn0 band0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak pull-up
xdp0 sp0 band0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down
xdq0 sn0 band0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum pull-down
.ends capbank
