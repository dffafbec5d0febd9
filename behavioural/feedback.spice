.subckt phase_feedback vdd vss vctrl rstn fb
+ fzero=8e9 vzero=0.6 kvco=140e6 fnominal=8e9 release=1.025e-9 sharpness=25 slowgain=0 slowtau=1e-6

* slow part of the tuning response in MHz, zero at vzero and settled at the first vctrl by the
* operating point
bslow vss slow i = slowgain*1e-6*(v(vctrl) - vzero)
rslow slow vss 1
cslow slow vss {slowtau}

* phase in VCO cycles beyond fnominal, counted from the release
bexcess vss excess i = (v(rstn) > v(vdd)/2) * (fzero - fnominal + kvco*(v(vctrl) - vzero) + 1e6*v(slow))
cexcess excess vss 1
rexcess excess vss 1e12

* div16's third stage output as a smooth 500 MHz square wave of the phase
* The two cycles of phase ahead stand in for the delay of the ripple stages,
* and keep the wave low through the release so that no partial clock reaches
* the output stage.
bstage quarter_q vss v = time < release ? 0 :
+ v(vdd)/2*(1 - tanh(sharpness*sin(2*pi*(fnominal*(time - release) + 2 + v(excess))/16)))

* output stage on transistors, as in div16
xmpqb eighth quarter_q vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
xmnqb eighth quarter_q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xweighth eighth vss cparasitic c=1f
xlast vdd vss eighth rstn last fb tspc
.ends phase_feedback
