.subckt ripple vdd vss clk gate clr count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
* clear
xmpc clearn clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twelve reset pins, not timed
xmnc clearn clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ twelve reset pins, not timed

* clock buffers
* The clk pin sees this one inverter, sized so that ck90 carries the same load
* as one tspc clk pin on ck0 and on the dummies.
xmpb clkb clk vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 $ input matched to a tspc clk pin
xmnb clkb clk vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 $ input matched to a tspc clk pin
xmpd clkd clkb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ clocks the two flops
xmnd clkd clkb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ clocks the two flops

* gate retiming
* Two flops on rising clkd. open changes only while clkb is low, when the nand
* below already holds gclk low, so a window edge does not shorten a pulse as
* long as the second flop settles within half a clk cycle.
xmp1a sample_stack1 gate vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ small, gate is a slow level
xmp1b sample_first clkd sample_stack1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ small, gate is a slow level
xmn1a sample_first gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, gate is a slow level
xmp2a sample_second clkd vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ small, a cycle to settle
xmn2a sample_second sample_first sample_stack2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, a cycle to settle
xmn2b sample_stack2 clkd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, a cycle to settle
xmp3a sample sample_second vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ small, a cycle to settle
xmn3a sample clkd sample_stack3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, a cycle to settle
xmn3b sample_stack3 sample_second vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ small, a cycle to settle

xmp4a open_stack1 sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ light load on sample
xmp4b open_first clkd open_stack1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ light load on sample
xmn4a open_first sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on sample
xmp5a open_second clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge within half a cycle
xmn5a open_second open_first open_stack2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ open settles within half a 4.75 GHz cycle
xmn5b open_stack2 clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ open settles within half a 4.75 GHz cycle
xmp6a open open_second vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ open settles within half a 4.75 GHz cycle
xmn6a open clkd open_stack3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ falling open is the early edge
xmn6b open_stack3 open_second vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ falling open is the early edge

* gated clock, high while clk is low and the window is open
xmp7a gated_clockb clkb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ wide to keep the gclk duty near half at slow
xmp7b gated_clockb open vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ only switches at window edges
xmn7a gated_clockb clkb nand_stack vss sg13_lv_nmos w=2u l=0.13u ng=2 $ series pair
xmn7b nand_stack open vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ series pair
xmpo gclk gated_clockb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ edges like the converter into the first stage
xmno gclk gated_clockb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ edges like the converter into the first stage

* counter
* gclk rises on falling clk, so the count is of falling clk edges in the window.
* The first stage has no keepers to stay fast. gclk stops low when the window
* closes, which leaves only its state node floating, and that holds for about
* 400 ns at fast devices and 105 C.
x0 vdd vss gclk clearn count0 carry0 tspc
x1 vdd vss carry0 clearn count1 carry1 tspc_hold
x2 vdd vss carry1 clearn count2 carry2 tspc_hold
x3 vdd vss carry2 clearn count3 carry3 tspc_hold
x4 vdd vss carry3 clearn count4 carry4 tspc_hold
x5 vdd vss carry4 clearn count5 carry5 tspc_hold
x6 vdd vss carry5 clearn count6 carry6 tspc_hold
x7 vdd vss carry6 clearn count7 carry7 tspc_hold
x8 vdd vss carry7 clearn count8 carry8 tspc_hold
x9 vdd vss carry8 clearn count9 carry9 tspc_hold
x10 vdd vss carry9 clearn count10 carry10 tspc_hold
x11 vdd vss carry10 clearn count11 carry11 tspc_hold

* wire estimates
xwb clkb vss cparasitic c=1f $ about 10 um
xwd clkd vss cparasitic c=1f $ about 10 um
xwg gclk vss cparasitic c=1f $ about 10 um
xwc0 carry0 vss cparasitic c=1f $ about 10 um
xwc1 carry1 vss cparasitic c=1f $ about 10 um
xwc2 carry2 vss cparasitic c=1f $ about 10 um
xwc3 carry3 vss cparasitic c=1f $ about 10 um
xwc4 carry4 vss cparasitic c=1f $ about 10 um
xwc5 carry5 vss cparasitic c=1f $ about 10 um
xwc6 carry6 vss cparasitic c=1f $ about 10 um
xwc7 carry7 vss cparasitic c=1f $ about 10 um
xwc8 carry8 vss cparasitic c=1f $ about 10 um
xwc9 carry9 vss cparasitic c=1f $ about 10 um
xwc10 carry10 vss cparasitic c=1f $ about 10 um
.ends
