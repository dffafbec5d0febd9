.subckt cp vdd vss bias_en preset up upb dn dnb vctrl
* enable
* The detector's reset keeps both switches off until the release, so the
* bias, the divider and the switch-node pulls follow bias_en alone.
xinvn biasb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
xinvp biasb bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static

* mid-supply point, on with bias_en or preset
* Off, the divider floats vmid up to vdd, so the preset switch sits at
* negative gate-source voltage and adds no leakage to the held vctrl.
xrdt vdd vmid vss rppd w=1u l=77.26u b=0 $ 20 kohm, 10 kohm source for the preset
xrdb vmid dbot vss rppd w=1u l=77.26u b=0 $ matched to xrdt
xdsen dbot bias_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 0.5 % of the divider
xdspr dbot preset vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 0.5 % of the divider
xpre vctrl preset vmid vss sg13_lv_nmos w=8u l=0.13u ng=2 $ small beside the 10 kohm source

* amplifier bias, 10 uA
xrb vdd rbt vss rppd w=0.5u l=165u b=0 $ 85 kohm
xbsw rbt biasb nbamp vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch, negligible drop
xbnd nbamp nbamp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ unit for the amplifier tails
xbnoff nbamp biasb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only
xbpn pbamp nbamp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA into the pmos unit
xbpd pbamp pbamp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ unit for the pmos tails
xbpoff pbamp bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up only

* v-i stage: vdd/2 across rref, about 30 uA at tt
* rref is 75.75 um of r1's width against r1's 78 um, which sets icp*r1 to 3.7 V.
xrr1 vdd ra1 vss rppd w=1u l=25u b=0 $ r1's width
xrr2 ra1 ra2 vss rppd w=1u l=25u b=0 $ r1's width
xrr3 ra2 a vss rppd w=1u l=25.75u b=0 $ r1's width, with the trim
xpass a ng vss vss sg13_lv_nmos w=2u l=2u ng=1 $ lifts ng clear of the amplifier tail
xvin1 vo1 a vtail vss sg13_lv_nmos w=8u l=2u ng=1 $ weak inversion, long against offset
xvin2 ng vmid vtail vss sg13_lv_nmos w=8u l=2u ng=1 $ weak inversion, long against offset
xvld1 vo1 vo1 vsw vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror load, long against offset
xvld2 ng vo1 vsw vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror load, long against offset
xvtl vtail nbamp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA tail
* Off, the amplifier loses its supply, because with its inputs at the rails
* the input pair would carry current from the load into the ng pull-down.
xvsw vsw biasb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ 10 uA, under 10 mV drop
xcm a ng cap_cmim w=8u l=8u $ 0.1 pF miller, splits the a and ng poles
xngoff ng biasb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only

* up reference, a pmos diode behind switch and cascode replicas
xncopy pref ng vss vss sg13_lv_nmos w=4u l=2u ng=2 $ two xpass units, twice the slew on pref
xpdiode pd1 pref vdd vdd sg13_lv_pmos w=64u l=1u ng=8 $ two up units
xpdsw pd2 vss pd1 vdd sg13_lv_pmos w=5.54u l=0.13u ng=1 $ a third of an up switch
xpcasr pref vbp pd2 vdd sg13_lv_pmos w=40u l=0.3u ng=4 $ two up cascode units
xprefoff pref bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pull-up only

* down reference, a cascoded nmos diode behind a switch replica
xpcopy pd3 pref vdd vdd sg13_lv_pmos w=31.5u l=1u ng=4 $ one up unit less 1.6 %, centres up minus down at 0.6 V
xpcsw pd4 vss pd3 vdd sg13_lv_pmos w=2.77u l=0.13u ng=1 $ a sixth of an up switch
xpcasc nbias vbp pd4 vdd sg13_lv_pmos w=20u l=0.3u ng=2 $ one up cascode unit
xncasr nbias vbc nd2 vss sg13_lv_nmos w=16u l=0.3u ng=4 $ one cascode unit
xndsw nd2 vdd nd1 vss sg13_lv_nmos w=3.8u l=0.13u ng=1 $ a sixth of a down switch
xndiode nd1 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 $ one down unit
xnboff nbias biasb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-down only

* cascode biases, 15 uA each
* The long diodes put the sink drains near 0.18 V and the source drains near
* vdd - 0.18 V, which keeps both devices of each side saturated over vctrl
* 0.3 to 0.9 V.
xpvb vbc pref vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ half an up unit, fast enough to charge the cascode gates
xnvb vbc vbc vss vss sg13_lv_nmos w=2u l=2.4u ng=1 $ sets sink drain near 0.18 V
xvboff vbc biasb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only
* nbias needs vbp to come down first, so without xnvs the bias stays off
* after standby.
xnvp vbp nbias vss vss sg13_lv_nmos w=1.8u l=1u ng=1 $ with xnvs, half a down unit
xnvs vbp ng vss vss sg13_lv_nmos w=1u l=2u ng=1 $ start-up, wide enough that vbp falls with ng
xpvp vbp vbp vdd vdd sg13_lv_pmos w=8u l=2.4u ng=2 $ sets source drain near vdd - 0.18 V
xvpoff vbp bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up only

* cascode bias near the vctrl ends
* At 1.14 V the cascode on vctrl cannot be cut off near either end of the
* range, so its source rests at vctrl between pulses and swings less than at
* mid-range when the switch closes. xtrk lifts vbp above about 0.7 V of vctrl
* and xtrkc lowers vbc below about 0.45 V, which restores that swing and keeps
* the zero-charge phase flat. Both load vctrl with their gates only.
xtrk vdd vctrl vbp vss sg13_lv_nmos w=3.5u l=0.5u ng=1 $ follower, sets where vbp starts to rise
xtrkc vss vctrl vbc vbc sg13_lv_pmos w=240u l=0.13u ng=24 $ follower in its own well, wide for a low knee

* pump, 6 units each side
* The switches sit between each current source and its cascodes, where they
* get the whole supply as gate drive at any vctrl, and the cascodes keep the
* dump voltage off the sources. The devices on vctrl are the cascodes.
xup pu pref vdd vdd sg13_lv_pmos w=192u l=1u ng=24 $ 6 units, long for output resistance
xdn cs nbias vss vss sg13_lv_nmos w=96u l=1u ng=24 $ 6 units, wide for a low saturation voltage
xsup cuv upb pu vdd sg13_lv_pmos w=16.62u l=0.13u ng=2 $ drop about 20 mV
xsud cud up pu vdd sg13_lv_pmos w=16.62u l=0.13u ng=2 $ same as xsup
xsdn cdv dn cs vss sg13_lv_nmos w=22.8u l=0.13u ng=2 $ wider than xsup, centres the zero-charge phase at vctrl 0.6 V
xsdd cdd dnb cs vss sg13_lv_nmos w=22.8u l=0.13u ng=2 $ same as xsdn
xupcv vctrl vbp cuv vdd sg13_lv_pmos w=120u l=0.3u ng=12 $ 6 cascode units, no wider because its drain leaks into vctrl in standby
xupcd dump vbp cud vdd sg13_lv_pmos w=120u l=0.3u ng=12 $ same as xupcv
xdncv vctrl vbc cdv vss sg13_lv_nmos w=96u l=0.3u ng=24 $ 6 cascode units, wide for headroom at vctrl 0.3 V
xdncd dump vbc cdd vss sg13_lv_nmos w=96u l=0.3u ng=24 $ same as xdncv

* standby
* Near mid-supply, the cascodes' sources put both devices on vctrl at negative
* gate-source voltage with little drain voltage, against their drain leakage.
* The pulls follow bias_en, because with the bias up a pulled switch node
* drains or charges vctrl through its cascode near either end of the range.
xsbsp sbp bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch
xsbdp vsb vsb sbp vdd sg13_lv_pmos w=1u l=2u ng=1 $ diode, wider than xsbdn against the sink leakage at ff and 105 C
xsbdn vsb vsb sbn vss sg13_lv_nmos w=0.5u l=2u ng=1 $ diode, about 1 uA with xsbdp
xsbsn sbn biasb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch
xcuoff cuv biasb vsb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, off in operation
xcdoff cdv biasb vsb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, off in operation

* dump buffer, both input pairs for vctrl 0.3 to 0.9 V
* Five bias units a tail, so that either pair alone sources or sinks 50 uA.
* Each pair drives dump through mirrors only, for a high output resistance.
xbn1 bn1 vctrl bnt vss sg13_lv_nmos w=20u l=0.5u ng=4 $ weak inversion
xbn2 bn2 dump bnt vss sg13_lv_nmos w=20u l=0.5u ng=4 $ weak inversion
xbnt bnt nbamp vss vss sg13_lv_nmos w=10u l=1u ng=5 $ 50 uA tail
xbp1 bm vctrl bpt vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ weak inversion
xbp2 be dump bpt vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ weak inversion
xbpt bpt pbamp vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 50 uA tail
xbed be be vss vss sg13_lv_nmos w=5u l=1u ng=1 $ folds xbp2 into the source mirror
xbem bn1 be vss vss sg13_lv_nmos w=5u l=1u ng=1 $ folds xbp2 into the source mirror
xbd1 bn1 bn1 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ mirror, long for output resistance
xbm1 dump bn1 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ mirror, long for output resistance
xbd2 bn2 bn2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ mirror
xbm2 bm bn2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ mirror
xbfnd bm bm vss vss sg13_lv_nmos w=10u l=1u ng=2 $ mirror, long for output resistance
xbfnm dump bm vss vss sg13_lv_nmos w=10u l=1u ng=2 $ mirror, long for output resistance
xcd dump vss cap_cmim w=30u l=30u $ 1.35 pF holds dump through a pulse
.ends cp
