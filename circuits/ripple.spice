.subckt ripple vdd vss clk gate clr count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
* clear
xmpc clearn clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twelve reset pins, not timed
xmnc clearn clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ twelve reset pins, not timed

* clock buffers
* The clk pin sees this one inverter, sized so that ck90 carries the same load
* as one tspc clk pin on ck0 and on the dummies.
xmpb clkb clk vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 $ input matched to a tspc clk pin
xmnb clkb clk vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 $ input matched to a tspc clk pin
xmpd clkd clkb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 $ sampler tail and precharge, second flop, clkdn
xmnd clkd clkb vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ sampler tail and precharge, second flop, clkdn

* gate retiming
* Two flops on rising clkd. The first is a strongarm latch, which compares gate
* with its own inverse at one clock edge, so that a rising gate is taken only
* about 8 ps later than a falling one at tt. A dynamic flop whose input stage is
* clocked on one side only took it about 60 ps later, which added a period to
* some windows.
xmpi gate_b gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ threshold near half supply
xmni gate_b gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ threshold near half supply

xmt1 first_tail clkd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fast decision
xmi1l first_left gate first_tail vss sg13_lv_nmos w=2u l=0.13u ng=2 $ input pair
xmi1r first_right gate_b first_tail vss sg13_lv_nmos w=2u l=0.13u ng=2 $ input pair
xmx1l first_set first_reset first_left vss sg13_lv_nmos w=2u l=0.13u ng=2 $ regenerative pair
xmx1r first_reset first_set first_right vss sg13_lv_nmos w=2u l=0.13u ng=2 $ regenerative pair
xmy1l first_set first_reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ regenerative pair
xmy1r first_reset first_set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ regenerative pair
xmp1l first_set clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge
xmp1r first_reset clkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge
* inner nodes precharged too, so that no decision favours the next one
xmq1l first_left clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge
xmq1r first_right clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge

* The latch drives each output straight from the strongarm, since a nand latch
* could not finish flipping before the precharge at slow.
xms1p first_set_high first_set vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ light, one gate to drive
xms1n first_set_high first_set vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ light, one gate to drive
xmr1p first_reset_high first_reset vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ light, one gate to drive
xmr1n first_reset_high first_reset vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ light, one gate to drive
xmu1a sampled first_set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the second flop
xmd1a sampled first_reset_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the second flop
xmu1b sampled_b first_reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the second flop
xmd1b sampled_b first_set_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the second flop
xmk1a sampled sampled_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ keeper, overridden by the drivers
xmk1b sampled sampled_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ keeper, overridden by the drivers
xmk1c sampled_b sampled vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ keeper, overridden by the drivers
xmk1d sampled_b sampled vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ keeper, overridden by the drivers

* The second flop is a pair of clocked inverters on clkd and clkdn, which
* cannot race through while the two clocks overlap.
xmp2a held_stack sampled_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ settles within the low half of clkd
xmp2b held clkd held_stack vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ settles within the low half of clkd
xmn2a held clkdn held_foot vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ settles within the low half of clkd
xmn2b held_foot sampled_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ settles within the low half of clkd
xmp3a open_b_stack held vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ strong, the closing edge is the late one
xmp3b open_b clkdn open_b_stack vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ strong, the closing edge is the late one
xmn3a open_b clkd open_b_foot vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ the opening edge is the early one
xmn3b open_b_foot held vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ the opening edge is the early one
xmp4 open open_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives the nand
xmn4 open open_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ drives the nand, strong for the late edge

* gated clock, high while clk is low and the window is open
* open_b falls soon after clkd rises and rises soon after clkdn falls, and the
* nand blocks from the fall of clkdn, so that both window edges land inside the
* blocked half cycle, 24 ps from its end at slow and 4.75 GHz.
xmpn clkdn clkd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ drives the nand and the second flop
xmnn clkdn clkd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives the nand and the second flop
xmp7a gated_clockb clkdn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ wide to keep the gclk duty near half at slow
xmp7b gated_clockb open vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ only switches at window edges
xmn7a gated_clockb clkdn nand_stack vss sg13_lv_nmos w=2u l=0.13u ng=2 $ series pair
xmn7b nand_stack open vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ series pair
xmpo gclk gated_clockb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ edges like the converter into the first stage
xmno gclk gated_clockb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ edges like the converter into the first stage

* counter
* gclk rises with clkdn, so the count is of falling clk edges in the window.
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
xwn clkdn vss cparasitic c=1f $ about 10 um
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
