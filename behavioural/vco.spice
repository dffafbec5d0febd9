.subckt vco vdd vss vtail vctrl band4 band3 band2 band1 band0 en tankp tankn
+ ftop=8.6e9 fstep=39e6 kvco=140e6 vmid=0.6 amplitude=0.3 common=0.6

rtail vtail vss 1meg

* band code, 11111 slowest
bcode code vss v = 16*(v(band4) > v(vdd)/2) + 8*(v(band3) > v(vdd)/2) + 4*(v(band2) > v(vdd)/2)
+ + 2*(v(band1) > v(vdd)/2) + (v(band0) > v(vdd)/2)

* phase in cycles
bfrequency vss cycles i = (v(en) > v(vdd)/2) * (ftop - v(code)*fstep + kvco*(v(vctrl) - vmid))
ccycles cycles vss 1
.ic v(cycles)=0

btankp sourcep vss v = common + amplitude*sin(2*pi*v(cycles))
btankn sourcen vss v = common - amplitude*sin(2*pi*v(cycles))
rtankp sourcep tankp 50
rtankn sourcen tankn 50
.ends vco
