.subckt coil vdd vss p n
* series winding
lp p windp 0.35n $ half of 0.7 nh
rp windp centre 1.43 $ sets q = 11 at 8 ghz with the shunts below
rn centre windn 1.43 $ sets q = 11 at 8 ghz with the shunts below
ln windn n 0.35n $ half of 0.7 nh

cw p n 8f $ turn-to-turn coupling

* oxide and substrate at each end
coxp p subp 20f $ half the spiral area over the field oxide
rsubp subp vss 500 $ substrate spreading resistance
coxn n subn 20f $ half the spiral area over the field oxide
rsubn subn vss 500 $ substrate spreading resistance
.ends coil
