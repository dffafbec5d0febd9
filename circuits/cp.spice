.subckt cp vdd vss en preset up upb dn dnb vctrl
* enable
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static

* mid-supply point, on with en or preset
* Off, the divider floats vmid up to vdd, so the preset switch sits at
* negative gate-source voltage and adds no leakage to the held vctrl.
xrdt vdd vmid vss rppd w=1u l=77.26u b=0 $ 20 kohm, 10 kohm source for the preset
xrdb vmid dbot vss rppd w=1u l=77.26u b=0 $ matched to xrdt
xdsen dbot en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 0.5 % of the divider
xdspr dbot preset vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 0.5 % of the divider
xpre vctrl preset vmid vss sg13_lv_nmos w=8u l=0.13u ng=2 $ small beside the 10 kohm source

* amplifier bias, 10 uA
xrb vdd rbt vss rppd w=0.5u l=165u b=0 $ 85 kohm
xbsw rbt enb nbamp vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch, negligible drop
xbnd nbamp nbamp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ unit for the amplifier tails
xbnoff nbamp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only
xbpn pbamp nbamp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA into the pmos unit
xbpd pbamp pbamp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ unit for the pmos tails
xbpoff pbamp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up only

* v-i stage: vdd/2 across rref, about 30 uA at tt
* rref is 3.03 r1 segments of r1's width, which sets icp*r1 to 5.2 V.
xrr1 vdd ra1 vss rppd w=1u l=25u b=0 $ r1 segment
xrr2 ra1 ra2 vss rppd w=1u l=25u b=0 $ r1 segment
xrr3 ra2 a vss rppd w=1u l=25.75u b=0 $ r1 segment and a trim to 5.2 V
xpass a ng vss vss sg13_lv_nmos w=2u l=2u ng=1 $ lifts ng clear of the amplifier tail
xvin1 vo1 a vtail vss sg13_lv_nmos w=8u l=2u ng=1 $ weak inversion, long against offset
xvin2 ng vmid vtail vss sg13_lv_nmos w=8u l=2u ng=1 $ weak inversion, long against offset
xvld1 vo1 vo1 vsw vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror load, long against offset
xvld2 ng vo1 vsw vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror load, long against offset
xvtl vtail nbamp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA tail
* Off, the amplifier loses its supply, because with its inputs at the rails
* the input pair would carry current from the load into the ng pull-down.
xvsw vsw enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ 10 uA, under 10 mV drop
xcm a ng cap_cmim w=8u l=8u $ 0.1 pF miller, splits the a and ng poles
xngoff ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only

* up reference, a pmos diode behind a switch replica
xncopy pref ng vss vss sg13_lv_nmos w=4u l=2u ng=2 $ two xpass units, twice the slew on pref
xpdiode pd1 pref vdd vdd sg13_lv_pmos w=64u l=1u ng=8 $ two up units
xpdsw pref vss pd1 vdd sg13_lv_pmos w=5.54u l=0.13u ng=1 $ 2/13 of an up switch
xprefoff pref en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pull-up only

* down reference, a cascoded nmos diode
xpcopy pd2 pref vdd vdd sg13_lv_pmos w=31.5u l=1u ng=4 $ one up unit less 1.6 %, centres up minus down at 0.6 V
xpcsw nbias vss pd2 vdd sg13_lv_pmos w=2.77u l=0.13u ng=1 $ 1/13 of an up switch
xncasr nbias vbc nd1 vss sg13_lv_nmos w=16u l=0.3u ng=4 $ one cascode unit
xndiode nd1 nbias vss vss sg13_lv_nmos w=8u l=1u ng=2 $ one of 13 down units
xnboff nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down only

* cascode bias, 15 uA
* The long narrow diode puts the sink drains near 0.15 V, which keeps both
* the sink and its cascode saturated down to vctrl = 0.3 V.
xpvb vbc pref vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ half an up unit, fast enough to charge the cascode gates
xnvb vbc vbc vss vss sg13_lv_nmos w=2u l=2.4u ng=1 $ sets sink drain near 0.15 V
xvboff vbc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only

* pump, 13 units each side
xup cu pref vdd vdd sg13_lv_pmos w=416u l=1u ng=52 $ 13 units, long for output resistance
xdn cs nbias vss vss sg13_lv_nmos w=104u l=1u ng=26 $ 13 units, wide for a low saturation voltage
xdnc cd vbc cs vss sg13_lv_nmos w=208u l=0.3u ng=52 $ 13 cascode units, wide for headroom at vctrl 0.3 V
xsup vctrl upb cu vdd sg13_lv_pmos w=36u l=0.13u ng=4 $ drop under 50 mV at vctrl 0.9 V
xsud dump up cu vdd sg13_lv_pmos w=36u l=0.13u ng=4 $ same as xsup
xsdn vctrl dn cd vss sg13_lv_nmos w=36u l=0.13u ng=4 $ same gate load as xsup
xsdd dump dnb cd vss sg13_lv_nmos w=36u l=0.13u ng=4 $ same as xsdn

* dump buffer, both input pairs for vctrl 0.3 to 0.9 V
xbn1 bn1 vctrl bnt vss sg13_lv_nmos w=4u l=0.5u ng=1 $ weak inversion
xbn2 bn2 dump bnt vss sg13_lv_nmos w=4u l=0.5u ng=1 $ weak inversion
xbnt bnt nbamp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA tail
xbd1 bn1 bn1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror
xbd2 bn2 bn2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror
xbm1 dump bn1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror
xbm2 bm bn2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror
xbp1 bm vctrl bpt vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ weak inversion
xbp2 dump dump bpt vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ weak inversion
xbpt bpt pbamp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ 10 uA tail
xbfnd bm bm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ mirror
xbfnm dump bm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ mirror
xcd dump vss cap_cmim w=30u l=30u $ 1.35 pF holds dump through a pulse
.ends cp
