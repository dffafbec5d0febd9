settle check: the core from the loop bench's start state, vctrl held at the lock voltage
* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 27
.param vdd=1.2
.include ../circuits/ptat.spice
.include ../circuits/coil.spice
.include ../circuits/capbank.spice
.include ../circuits/aac.spice
.include ../circuits/div2q.spice
.include ../circuits/vco.spice
* end of corner

* start state, written by benches/settle_check.py from steps.start at the corner
.param vlock=0.4180
.param band4=0 band3=1 band2=1 band1=0 band0=0
.param filt=0.46562 ref=0.45650 refgate=1.00626 rect=0.46581 mid=0.46564 tail=0.48514 late=0
.param vmid=0.88418 vlow=0.62046 gatemp=0.88418 gatemn=0.88418 gatelp=0.62046 gateln=0.62046
.param sp0=1.19136 sn0=1.19034 sp1=1.17423 sn1=1.17372 sp2=-0.00102 sn2=-0.00101 sp3=-0.00438 sn3=-0.00438 sp4=1.11691 sn4=1.12007

.options method=trap klu
vdd vdd 0 {vdd}
vpd pd 0 0
ven en 0 {vdd}
vfast fast 0 0
vvctrl vctrl 0 {vlock}
vband4 band4 0 {vdd * band4}
vband3 band3 0 {vdd * band3}
vband2 band2 0 {vdd * band2}
vband1 band1 0 {vdd * band1}
vband0 band0 0 {vdd * band0}
xptat vdd 0 pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2 ptat
xaac vdd 0 ib_aac ib_vco en fast tankp tankn vtail aac
xvco vdd 0 vtail vctrl band4 band3 band2 band1 band0 en tankp tankn vco

* div2q loaded as in the ip
xdiv2q vdd 0 ib_cml0 en tankp tankn i ib_ q qb ck0 ck90 ck180 ck270 div2q
xli i 0 cparasitic c=20f
xlib ib_ 0 cparasitic c=20f
xlq q 0 cparasitic c=20f
xlqb qb 0 cparasitic c=20f
xl0 ck0 0 cparasitic c=10f
xl90 ck90 0 cparasitic c=10f
xl180 ck180 0 cparasitic c=10f
xl270 ck270 0 cparasitic c=10f
vsink1 ib_cml1 0 0.5
vsink2 ib_cml2 0 0.5
xwtankp tankp 0 cparasitic c=10f
xwtankn tankn 0 cparasitic c=10f
xwvtail vtail 0 cparasitic c=5f

* without a shunt on every node the varactor taps, which touch only the kit's resistors, take no .ic under klu
.options rshunt=1e10

* a 200 ps current pulse starts the oscillation from a balanced operating point
ikick tankp tankn pwl(0 0 20p 1m 200p 1m 220p 0)

* held nodes as the loop bench presets them
.ic v(xaac.filt)={filt} v(xaac.ref)={ref} v(xaac.refgate)={refgate} v(xaac.rect)={rect} v(xaac.mid)={mid}
+ v(vtail)={tail}
* the hold delay runs from the start, as when en rises
.ic v(xaac.late)={late}
* the oscillator's slow nodes, each lower by the step that the kick gives it
.ic v(xvco.vmid)={vmid} v(xvco.vlow)={vlow}
+ v(xvco.gatemp)={gatemp} v(xvco.gatemn)={gatemn} v(xvco.gatelp)={gatelp} v(xvco.gateln)={gateln}
.ic v(xvco.xbank.sp0)={sp0} v(xvco.xbank.sn0)={sn0} v(xvco.xbank.sp1)={sp1} v(xvco.xbank.sn1)={sn1}
+ v(xvco.xbank.sp2)={sp2} v(xvco.xbank.sn2)={sn2} v(xvco.xbank.sp3)={sp3} v(xvco.xbank.sn3)={sn3}
+ v(xvco.xbank.sp4)={sp4} v(xvco.xbank.sn4)={sn4}

.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(tankp) v(tankn) v(xaac.filt) v(xaac.ref) v(vtail)
tran 2.5p 210n
wrdata tank.txt v(tankp,tankn) v(xaac.filt) v(xaac.ref) v(vtail)
.endc
.end
