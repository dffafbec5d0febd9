.subckt div16 vdd vss clk rstn fb
* ripple chain
* Each stage is clocked by the qb of the one before, so the chain counts up.
* Reset leaves every qb high, fb falls on the 8th rising clk edge after the
* release and first rises on the 16th.
x0 vdd vss clk rstn q0 half tspc
x1 vdd vss half rstn q1 quarter tspc
x2 vdd vss quarter rstn q2 eighth tspc
x3 vdd vss eighth rstn q3 fb tspc

* wire estimates
xw0 half vss cparasitic c=1f $ about 10 um between stages
xw1 quarter vss cparasitic c=1f $ about 10 um between stages
xw2 eighth vss cparasitic c=1f $ about 10 um between stages
.ends
