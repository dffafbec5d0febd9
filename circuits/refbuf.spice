.subckt refbuf vdd vss ref_in en ref clk
* gated input
* ref_in sits at the bottom of the stack, so a reference that keeps running
* while en is low only moves an isolated node.
xmpa refb ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives both inverters below
xmpe refb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds refb high when disabled
xmne refb en stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ series pair
xmna stack ref_in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ series pair

* detector output
xmpr ref refb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ 10 fF detector input with wire
xmnr ref refb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 10 fF detector input with wire

* divider clock
* A separate inverter clocks the divider, so its kick-back stays off ref.
xmpd divclk refb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ one tspc clk pin
xmnd divclk refb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ one tspc clk pin

* divide by 4, held low while en is low
xa vdd vss divclk en half halfb tspc
xb vdd vss halfb en clk quarterb tspc

* wire estimates
xwr ref vss cparasitic c=2f $ about 20 um to the detector
xwd divclk vss cparasitic c=1f $ about 10 um
.ends
