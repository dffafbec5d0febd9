.subckt tspc_hold vdd vss clk rstn q qb
* input latch, open while clk is low
xmp1a stack1 qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in tspc
xmp1b first clk stack1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in tspc
xmn1a first qb foot1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in tspc
xmn1r foot1 rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in tspc
xmp1r first rstn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as in tspc

* precharged stage
xmp2 second clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in tspc
xmn2a second first stack2 vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ as in tspc, for the 2.4 GHz second stage
xmn2b stack2 clk vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ as in tspc, for the 2.4 GHz second stage

* output stage, qb is the state node itself
xmp3 qb second vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ also charges the next clk pin
xmn3a qb clk stack3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as in tspc
xmn3b stack3 second vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ as in tspc
xmp3r qb rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ beats the state keeper in reset
xmpq q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ count output and keeper gates
xmnq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ count output and keeper gates

* keepers
* A stopped stage floats first, second or qb depending on the clk level, and at
* fast devices and 105 C leakage moves them in about 150 ns. The keepers are long
* and weak so that stage 3 overrides them in a toggle. The two on first and on
* the low side of second go through the clocked foot, so they cannot fight the
* precharge while clk is low.
xmpk qb q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, stage 3 wins
xmnk qb q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, stage 3 and reset win
xmnk2 second qb stack2 vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, precharge is already off
xmpk2 second qb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, the evaluate stack wins
xmnk1 first q stack2 vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, first falls in that phase anyway
.ends
