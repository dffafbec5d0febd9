.subckt vwin vdd vss en vctrl vwin
* enable
* Logic pmos devices are 0.3 um long and the nmos ones minimum length, since
* those are the least leaky of each kind at fast devices and 105 C.
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic

* threshold string, 480 kohm, 2.5 ua at 1.2 v
* Each threshold is a pair of taps one 4 kohm segment apart, and the comparator's
* own output picks the tap, so the hysteresis is vdd/120 at every corner.
xrtop vdd hhi vss rhigh w=0.5u l=36.34u b=0 $ 118 kohm, a quarter of the string less half a step
xrhh hhi hlo vss rhigh w=0.5u l=1.133u b=0 $ 4 kohm, 10 mv of hysteresis at 1.2 v
xrmid hlo lhi vss rhigh w=0.5u l=72.78u b=0 $ 236 kohm, half the string less a step
xrlh lhi llo vss rhigh w=0.5u l=1.133u b=0 $ 4 kohm, 10 mv of hysteresis at 1.2 v
xrbot llo sbot vss rhigh w=0.5u l=36.34u b=0 $ 118 kohm, as xrtop
xsbot sbot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ about 1 kohm, 2 mv at the low tap

* bias, 1 ua reference
xbpd pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ reference diode
xbr1 pb br vss rhigh w=0.5u l=108u b=0 $ 350 kohm
xbr2 br bsw vss rhigh w=0.5u l=108u b=0 $ 350 kohm
xbsw bsw en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch
xbpoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up only
xbpm nb pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ 0.5 ua into the nmos diode
xbnd nb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 $ nmos reference diode
xbnoff nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only

* low comparator, pmos pair for inputs near 0.3 v
* vctrl drives the diode side of the load, whose drain barely moves when the
* comparator decides, which keeps the kickback into the filter small.
xltail ls pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ 0.5 ua tail
xlin ld vctrl ls vdd sg13_lv_pmos w=1u l=1u ng=1 $ small gate against leakage and kickback
xlref lo lref ls vdd sg13_lv_pmos w=1u l=1u ng=1 $ matched to xlin
xlld ld ld vss vss sg13_lv_nmos w=1u l=2u ng=1 $ mirror load
xllm lo ld vss vss sg13_lv_nmos w=1u l=2u ng=1 $ mirror load
xlcs lg lo vss vss sg13_lv_nmos w=2u l=2u ng=1 $ twice xlld, sinks the load current at balance
xlcl lg pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ 0.5 ua load
xlcoff lg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only, no drain voltage on xlcs
xlinv1n above lg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xlinv1p above lg vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic
xlinv2n aboveb above vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xlinv2p aboveb above vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic
xlsw1 lref above llo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ lower tap once above
xlsw2 lref aboveb lhi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ upper tap while below
xlrc lref vss cap_cmim w=16u l=16u $ 0.4 pf, soaks up the switches' charge

* high comparator, nmos pair for inputs near 0.9 v
* Off, the tail's switch keeps the long tail from leaking while ho and hs sit
* high, and hs high keeps the oxide of xhin nearly unbiased at any vctrl.
xhtail hs nb ht vss sg13_lv_nmos w=1u l=2u ng=1 $ 0.5 ua tail
xhtsw ht en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch
xhin hd vctrl hs vss sg13_lv_nmos w=1u l=1u ng=1 $ small gate against leakage and kickback
xhref ho href hs vss sg13_lv_nmos w=1u l=1u ng=1 $ matched to xhin
xhld hd hd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ mirror load
xhlm ho hd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ mirror load
xhopu ho en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up only
xhcs hg ho vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ twice xhld, sources the load current at balance
xhcl hg nb vss vss sg13_lv_nmos w=1u l=2u ng=1 $ 0.5 ua load
xhcoff hg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pull-down only, no drain voltage on xhcl
xhinv1n belowb hg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xhinv1p belowb hg vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic
xhinv2n below belowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xhinv2p below belowb vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic
xhsw1 href belowb hhi vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ upper tap while below
xhsw2 href below hlo vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ lower tap once above
xhrc href vss cap_cmim w=16u l=16u $ 0.4 pf, soaks up the switches' charge

* output, above and below while enabled
* The taps start from vdd, so with vctrl just above 0.9 v the output can read
* high for up to about 300 ns after en rises.
xon1 on above n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xon2 n1 below n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xon3 n2 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xop1 on above vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic
xop2 on below vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic
xop3 on en vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic
xoutn vwin on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic
xoutp vwin on vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ logic
.ends vwin
