.subckt tspc vdd vss clk rstn q qb
* input latch, open while clk is low
xmp1a stack1 state vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ series pair, twice the pull-down
xmp1b first clk stack1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ series pair, twice the pull-down
xmn1a first state foot1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on state
xmn1r foot1 rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset cut, as wide as the pull-down
xmp1r first rstn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, its pull-down is cut in reset

* precharged stage
xmp2 second clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 $ precharge within half a 4.75 GHz cycle
xmn2a second first stack2 vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ discharge sets the toggle limit at slow
xmn2b stack2 clk vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 $ discharge sets the toggle limit at slow

* output stage
xmp3 state second vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ rising state is the late edge
xmn3a state clk stack3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ falling state is the early edge
xmn3b stack3 second vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 $ falling state is the early edge
xmp3r state rstn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, stage 3 cannot pull down in reset

* reset holds first and state high. With first high the next evaluation keeps
* state high, so a release at any clk phase never toggles the stage.

* buffers
xmpq q state vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ skewed to lengthen the short high time of state
xmnq q state vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ skewed to lengthen the short high time of state
xmpqb qb q vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 $ drives the next clk pin at 2.4 GHz, skewed
xmnqb qb q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ drives the next clk pin at 2.4 GHz, skewed
.ends
