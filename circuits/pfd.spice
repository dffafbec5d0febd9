.subckt pfd vdd vss ref fb en up upb dn dnb
* input inverters, light load on ref and fb
xirn refb ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xirp refb ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xifn fbb fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xifp fbb fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reference side: input gate and latch, near minimum
xa1n1 a1 refb a1s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa1n2 a1s upn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa1p1 a1 refb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xa1p2 a1 upn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xb1n1 b1 a1 b1s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xb1n2 b1s c1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xb1p1 b1 a1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xb1p2 b1 c1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xc1n1 c1 b1 c1s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xc1n2 c1s rstn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xc1p1 c1 b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xc1p2 c1 rstn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* up state, a1 on top of the stack because it switches last
xu1n1 upn a1 u1s1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ three in series
xu1n2 u1s1 b1 u1s2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ three in series
xu1n3 u1s2 rstn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ three in series
xu1p1 upn a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sets the reset release edge
xu1p2 upn b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sets the reset release edge
xu1p3 upn rstn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sets the reset release edge

* feedback side, the same gates
xa2n1 a2 fbb a2s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa2n2 a2s dnn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xa2p1 a2 fbb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xa2p2 a2 dnn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xb2n1 b2 a2 b2s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xb2n2 b2s c2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xb2p1 b2 a2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xb2p2 b2 c2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xc2n1 c2 b2 c2s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xc2n2 c2s rstn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xc2p1 c2 b2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xc2p2 c2 rstn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xu2n1 dnn a2 u2s1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ three in series
xu2n2 u2s1 b2 u2s2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ three in series
xu2n3 u2s2 rstn vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ three in series
xu2p1 dnn a2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sets the reset release edge
xu2p2 dnn b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sets the reset release edge
xu2p3 dnn rstn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ sets the reset release edge

* reset request, four in series
xrqn1 rq a1 rqs1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xrqn2 rqs1 a2 rqs2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xrqn3 rqs2 b1 rqs3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xrqn4 rqs3 b2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xrqp1 rq a1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xrqp2 rq b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xrqp3 rq a2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xrqp4 rq b2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* reset delay and enable
* The inverter and the nor gate set the reset pulse, about 180 ps at tt. A
* shorter pulse lets the later output collapse for large phase errors.
xr1n rqb rq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ light, first delay stage
xr1p rqb rq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ light, first delay stage
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static
xr2n1 rstn rqb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives six gate inputs
xr2n2 rstn enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives six gate inputs
xr2p1 rstn enb r2s vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ release edge only
xr2p2 r2s rqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ release edge only

* up drivers: upb through three inverters, up through a pass gate
* The pass gate ahead of the chain matches the extra inverter on the down
* side, so the two switches on vctrl (upb and dn) see edges of the same shape.
xuan ua upn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ buffers the latch node
xuap ua upn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ buffers the latch node
xu0n ua vdd u0 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ delay equal to xd0
xu0p ua vss u0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ delay equal to xd0
xu1n u1 u0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ fans out to both paths
xu1p u1 u0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ fans out to both paths
xu2n u2 u1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ delay equal to the pass gate
xu2p u2 u1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ delay equal to the pass gate
xutn u1 vdd ut vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ delay equal to xu2
xutp u1 vss ut vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ delay equal to xu2
xu3n upb u2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 36 um switch gate
xu3p upb u2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 36 um switch gate
xu4n up ut vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 36 um switch gate
xu4p up ut vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 36 um switch gate

* down drivers: dn through three inverters, dnb through a pass gate
xdan da dnn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ buffers the latch node
xdap da dnn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ buffers the latch node
xd0n d0 da vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ delay equal to xu0
xd0p d0 da vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ trimmed for zero net charge at zero phase over vctrl 0.3 to 0.75 V
xd1n d1 d0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ fans out to both paths
xd1p d1 d0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ fans out to both paths
xd2n d2 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ delay equal to the pass gate
xd2p d2 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ delay equal to the pass gate
xdtn d1 vdd dt vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ delay equal to xd2
xdtp d1 vss dt vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ delay equal to xd2
xd3n dn d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 36 um switch gate
xd3p dn d2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 36 um switch gate
xd4n dnb dt vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 36 um switch gate
xd4p dnb dt vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 36 um switch gate
.ends pfd
