slow part of the tuning response, a vctrl step against an unstepped core from the same start
* The bench replaces the include below with the corner's own and sets the parameters and the
* presets to the loop bench's lock state at its corner. Run by hand, corner.spice holds the kit's
* corner libraries and the cells, and the values here are those of the loop bench at tt.
.include corner.spice

.param vdd=1.2 vlock=0.4263 span=0.05 step_at=20n
.param b4=0 b3=1 b2=1 b1=0 b0=0

* bias, amplitude loop with its bypass open, oscillator, and div2q's clock inputs alone
.subckt core vdd vctrl band4 band3 band2 band1 band0 tankp tankn vtail
vpd pd 0 0
vfast fast 0 0
xptat vdd 0 pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2 ptat
xaac vdd 0 ib_aac ib_vco vdd fast tankp tankn vtail aac
xvco vdd 0 vtail vctrl band4 band3 band2 band1 band0 vdd tankp tankn vco
xdivp tankp 0 cparasitic c=15f
xdivn tankn 0 cparasitic c=15f
vsink0 ib_cml0 0 0.5
vsink1 ib_cml1 0 0.5
vsink2 ib_cml2 0 0.5
xwtankp tankp 0 cparasitic c=10f
xwtankn tankn 0 cparasitic c=10f
xwvtail vtail 0 cparasitic c=5f
* starts the oscillation from a balanced operating point
ikick tankp tankn pwl(0 0 20p 1m 200p 1m 220p 0)
.ends

vdd vdd 0 {vdd}
vband4 band4 0 {b4 * vdd}
vband3 band3 0 {b3 * vdd}
vband2 band2 0 {b2 * vdd}
vband1 band1 0 {b1 * vdd}
vband0 band0 0 {b0 * vdd}
vsteady steady 0 {vlock}
vstepped stepped 0 pwl(0 {vlock} {step_at} {vlock} {step_at + 50p} {vlock + span})
xsteady vdd steady band4 band3 band2 band1 band0 tanksp tanksn vtails core
xstepped vdd stepped band4 band3 band2 band1 band0 tankp tankn vtail core

* amplitude-loop and oscillator nodes of the lock state, the same in both cores, the oscillator's
* below where they head by the step that the kick gives them
.ic v(xsteady.xaac.filt)=0.4657 v(xsteady.xaac.ref)=0.4565 v(xsteady.xaac.refgate)=1.0062 v(xsteady.xaac.rect)=0.4662
+ v(xsteady.xaac.mid)=0.4657 v(vtails)=0.4851 v(xsteady.xvco.vmid)=0.8834 v(xsteady.xvco.vlow)=0.6177
+ v(xsteady.xvco.gatemp)=0.8835 v(xsteady.xvco.gatemn)=0.8834 v(xsteady.xvco.gatelp)=0.6178 v(xsteady.xvco.gateln)=0.6177
+ v(xsteady.xvco.xbank.sp0)=1.1918 v(xsteady.xvco.xbank.sn0)=1.1904 v(xsteady.xvco.xbank.sp1)=1.1747 v(xsteady.xvco.xbank.sn1)=1.1738
+ v(xsteady.xvco.xbank.sp2)=-0.0010 v(xsteady.xvco.xbank.sn2)=-0.0010 v(xsteady.xvco.xbank.sp3)=-0.0043 v(xsteady.xvco.xbank.sn3)=-0.0043
+ v(xsteady.xvco.xbank.sp4)=1.1173 v(xsteady.xvco.xbank.sn4)=1.1201 v(xsteady.xaac.late)=0.0000
.ic v(xstepped.xaac.filt)=0.4657 v(xstepped.xaac.ref)=0.4565 v(xstepped.xaac.refgate)=1.0062 v(xstepped.xaac.rect)=0.4662
+ v(xstepped.xaac.mid)=0.4657 v(vtail)=0.4851 v(xstepped.xvco.vmid)=0.8834 v(xstepped.xvco.vlow)=0.6177
+ v(xstepped.xvco.gatemp)=0.8835 v(xstepped.xvco.gatemn)=0.8834 v(xstepped.xvco.gatelp)=0.6178 v(xstepped.xvco.gateln)=0.6177
+ v(xstepped.xvco.xbank.sp0)=1.1918 v(xstepped.xvco.xbank.sn0)=1.1904 v(xstepped.xvco.xbank.sp1)=1.1747 v(xstepped.xvco.xbank.sn1)=1.1738
+ v(xstepped.xvco.xbank.sp2)=-0.0010 v(xstepped.xvco.xbank.sn2)=-0.0010 v(xstepped.xvco.xbank.sp3)=-0.0043 v(xstepped.xvco.xbank.sn3)=-0.0043
+ v(xstepped.xvco.xbank.sp4)=1.1173 v(xstepped.xvco.xbank.sn4)=1.1201 v(xstepped.xaac.late)=0.0000

* a 10 gohm shunt on every node, since the varactor taps touch only resistors and take no .ic under klu
.options method=trap klu rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(tanksp) v(tanksn) v(tankp) v(tankn) i(vsteady) i(vstepped)
tran 2.5p 100n
wrdata slow_tuning.txt v(tanksp,tanksn) v(tankp,tankn) i(vsteady) i(vstepped)
.endc
.end
