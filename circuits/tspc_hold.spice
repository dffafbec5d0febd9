.subckt tspc_hold vdd vss clk rstn q qb
* input latch, open while clk is low
xmp1a stack1 state vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in tspc
xmp1b first clk stack1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in tspc
xmn1a first state foot1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in tspc
xmn1r foot1 rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as in tspc
xmp1r first rstn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as in tspc, beats the keeper on first in reset

* precharged stage
xmp2 second clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ as in tspc
xmn2a second first stack2 vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ as in tspc, for the 2.4 GHz second stage
xmn2b stack2 clk vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ as in tspc, for the 2.4 GHz second stage

* output stage
xmp3 state second vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ as in tspc
xmn3a state clk stack3 vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ state falls within the carry's short high time at slow and -40 C
xmn3b stack3 second vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ state falls within the carry's short high time at slow and -40 C
xmp3r state rstn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ beats the state keeper in reset

* buffers
* The carry is buffered, so that the next stage's clock swings rail to rail.
* A carry taken from the state node itself reached only 0.97 V at slow
* devices and -40 C, because the state node rises only while clk is high.
* The state node falls only while clk is high too, and the carry before x1
* is high for about 150 ps at 4.21 GHz, so stage 3's pull-down is twice
* tspc's.
xmpq q state vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ as in tspc
xmnq q state vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as in tspc
xmpqb qb q vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 $ as in tspc, drives the next clk pin
xmnqb qb q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as in tspc, drives the next clk pin

* keepers
* A stopped stage floats first, second or state depending on the clk level,
* and at fast devices and 105 C leakage moves them in about 150 ns. The
* keepers are long and weak so that the stages override them in a toggle.
* first floats only low, so its keeper is a half keeper fed from first
* itself. It is off whenever first is high, and never pulls first down
* while the stage evaluates.
xmpk state q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, stage 3 wins
xmnk state q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, stage 3 and reset win
xmnk2 second state stack2 vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, only while clk is high
xmpk2 second state vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, the evaluate stack wins
xmpf firstb first vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum load on first
xmnf firstb first vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum load on first
xmnk1 first firstb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, the latch's pull-up and the reset win
.ends
