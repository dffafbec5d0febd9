quad: div2q with its loads in the IP, driven at the bottom and top of the lock range
* models for a hand run; signoff supplies its own
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/div2q.spice
.include ../circuits/ptat.spice
.include ../circuits/cmldrv.spice
.include ../circuits/tspc.spice
.include ../circuits/tspc_hold.spice
.include ../circuits/div16.spice

* tank drive
* common mode and amplitude a side follow the vco bench's settled runs at tt, slow and fast
* (0.83, 0.75 and 0.92 V; 0.32, 0.32 and 0.29 V), written as functions of the corner's supply.
.param cm={0.83 + 1.5 * (vdd - 1.2)}
.param amp={0.32 - 0.5 * max(vdd - 1.2, 0)}
.param freq=7.8e9
vsinep sinep 0 sin({cm} {amp} {freq})
vsinen sinen 0 sin({cm} {-amp} {freq})
* the tank's own resistance a side, so the divider's kickback reaches its inputs
rtankp sinep tankp 150
rtankn sinen tankn 150

* supplies and controls
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
ven en 0 {vdd}
vrstn rstn 0 {vdd}
* the bias block as in the ip, its oscillator and amplitude loop outputs parked
vpd pd 0 0
xptat vdd 0 pd ib_vco ib_aac ib0 ib1 ib2 ptat
vsinkvco ib_vco 0 0.5
vsinkaac ib_aac 0 0.5

* device and loads as in the ip
xdiv2q vdiv 0 ib0 en tankp tankn i ib_ q qb ck0 ck90 ck180 ck270 div2q
xdrvi vdd 0 ib1 en i ib_ iout_p iout_n cmldrv
xdrvq vdd 0 ib2 en q qb qout_p qout_n cmldrv
xdiv16 vdd 0 ck0 rstn fb div16
* the ripple counter's clock pin inverter and the buffer behind it, as in ripple.spice, since
* only they load ck90 and the whole counter costs ten times the rest of the deck
xmpb clock_in ck90 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2
xmnb clock_in ck90 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=1
xmpk1 clock_buffer clock_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmnk1 clock_buffer clock_in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xmpk2 clkb clock_buffer vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmnk2 clkb clock_buffer 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xdummy180 vdd 0 ck180 rstn dummy180 dummy180b tspc
xdummy270 vdd 0 ck270 rstn dummy270 dummy270b tspc

* top level wire estimates
xwtankp tankp 0 cparasitic c=10f
xwtankn tankn 0 cparasitic c=10f
xwibcml0 ib0 0 cparasitic c=20f
xwi i 0 cparasitic c=8f
xwib ib_ 0 cparasitic c=8f
xwq q 0 cparasitic c=8f
xwqb qb 0 cparasitic c=8f
xwck0 ck0 0 cparasitic c=4f
xwck90 ck90 0 cparasitic c=4f
xwck180 ck180 0 cparasitic c=4f
xwck270 ck270 0 cparasitic c=4f

* the divider starts from its operating point with one latch pushed off balance, because
* a perfectly matched divider leaves its balanced state only slowly.
.ic v(i)=0.9 v(ib_)=1.1
.options method=trap rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(ck0) v(ck90) v(ck180) v(ck270) v(i) v(ib_) v(q) v(qb) i(vdiv)
tran 1p 16n
wrdata quad_7g8.txt v(ck0) v(ck90) v(ck180) v(ck270) v(i) v(ib_) v(q) v(qb) i(vdiv)
alterparam freq=8.2e9
reset
tran 1p 16n
wrdata quad_8g2.txt v(ck0) v(ck90) v(ck180) v(ck270) v(i) v(ib_) v(q) v(qb) i(vdiv)
.endc
.end
