varactors' charge on vctrl, a vctrl step against an unstepped core from the same start
* The bench replaces the include below with the corner's own and sets the parameters and the
* amplitude loop's presets to a band and lock voltage of its own. Run by hand, corner.spice holds
* the kit's corner libraries and the cells, and the values here are those of the model bench at tt.
.include corner.spice

.param vdd=1.2 vlock=0.6 span=0.05 step_at=3n
.param b4=1 b3=0 b2=0 b1=0 b0=0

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
* the steady source has the stepped one's breakpoints, so both cores take the same time points up to the step
vsteady steady 0 pwl(0 {vlock} {step_at} {vlock} {step_at + 50p} {vlock})
vstepped stepped 0 pwl(0 {vlock} {step_at} {vlock} {step_at + 50p} {vlock + span})
xsteady vdd steady band4 band3 band2 band1 band0 tanksp tanksn vtails core
xstepped vdd stepped band4 band3 band2 band1 band0 tankp tankn vtail core

* the amplitude loop's held nodes, as in the bench's tuning decks; the rest start at the operating point
.ic v(xsteady.xaac.filt)=0.4700 v(xsteady.xaac.ref)=0.4600 v(vtails)=0.4900
.ic v(xstepped.xaac.filt)=0.4700 v(xstepped.xaac.ref)=0.4600 v(vtail)=0.4900

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(tankp) v(tankn) i(vsteady) i(vstepped)
tran 2.5p 13.5n
wrdata varactor_load.txt v(tankp,tankn) i(vsteady) i(vstepped)
.endc
.end
