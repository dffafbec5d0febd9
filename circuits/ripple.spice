.subckt ripple vdd vss clk mark clr count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ countb11 countb10 countb9 countb8 countb7 countb6 countb5 countb4 countb3 countb2 countb1 countb0
* clear
xmpc clearn clr vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 24 reset pins, not timed
xmnc clearn clr vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 24 reset pins, not timed

* clock buffers
* The clk pin sees one inverter, sized so that ck90 carries the same load as
* one tspc clk pin on ck0 and on the dummies. Two more inverters drive the
* mark flops and the delay line, because with both flops on the pin inverter
* clock_late swung only down to 0.4 V at slow and 4.21 GHz.
xmpb clock_in clk vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 $ input matched to a tspc clk pin
xmnb clock_in clk vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 $ input matched to a tspc clk pin
xmpk1 clock_buffer clock_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ fan-out of two
xmnk1 clock_buffer clock_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fan-out of two
xmpk2 clkb clock_buffer vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ two flops and the delay line
xmnk2 clkb clock_buffer vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ two flops and the delay line

* late clock
* The window latch and the nand run on clkb delayed by four inverters, which
* places both toggle edges inside the latch's transparent phase. The delay
* tracks the flops and the toggle only roughly, so the opening edge has least
* margin at fast and the closing edge at slow.
xmpl1 clock_delay clkb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ full swing at slow, balanced to keep the duty
xmnl1 clock_delay clkb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ full swing at slow, balanced to keep the duty
xmpl3 clock_delay2 clock_delay vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ full swing at slow, balanced to keep the duty
xmnl3 clock_delay2 clock_delay vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ full swing at slow, balanced to keep the duty
xmpl4 clock_delay3 clock_delay2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ sharp edges into the last stage
xmnl4 clock_delay3 clock_delay2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ sharp edges into the last stage
xmpl2 clock_late clock_delay3 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4 $ falls fast, the latch closes the window from this edge
xmnl2 clock_late clock_delay3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 $ falls fast, the latch closes the window from this edge

* mark retiming
* One flop on rising clkb decides each mark, at the start and at the stop of a
* window alike, so both window edges come from the same decision. A second flop
* on the same edge takes that decision a cycle later, so the toggle always
* starts at the same delay after clkb even when the first flop resolves late.
* Only the rising mark matters in either flop.
xmp1a mark_stack1 mark vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ releases within a cycle at slow
xmp1b mark_first clkb mark_stack1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ releases within a cycle at slow
xmn1a mark_first mark vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ releases within a cycle at slow
xmp2a mark_second clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge within half a cycle
xmn2a mark_second mark_first mark_stack2 vss sg13_lv_nmos w=2u l=0.13u ng=2 $ discharges ahead of the output stack
xmn2b mark_stack2 clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ discharges ahead of the output stack
xmp3a sampledb mark_second vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds sampledb high through the dip
xmn3a sampledb clkb mark_stack3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the precharged stage, so the dip stays small
xmn3b mark_stack3 mark_second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the precharged stage, so the dip stays small
xmps sampled sampledb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives one flop input
xmns sampled sampledb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ drives one flop input

xmp4a resolve_stack1 sampled vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the first flop
xmp4b resolve_first clkb resolve_stack1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the first flop
xmn4a resolve_first sampled vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the first flop
xmp5a resolve_second clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the first flop
xmn5a resolve_second resolve_first resolve_stack2 vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as the first flop
xmn5b resolve_stack2 clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as the first flop
xmp6a markedb resolve_second vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as the first flop
xmn6a markedb clkb resolve_stack3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the first flop
xmn6b resolve_stack3 resolve_second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the first flop
xmpm marked markedb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives the toggle's clocked stages
xmnm marked markedb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ drives the toggle's clocked stages

* window toggle
* A static master-slave stage of clocked inverters on marked holds through a
* whole window, and the opening and the closing pass the same stages. The
* slave's pull-up is clocked by marked_late, one inverter after marked, so
* that it never conducts together with the master's pull-up. The closing edge
* would otherwise run round the loop into the master as marked rises. The
* clear sets q low (window A closed, window B open) and is applied while mark
* is low. Every mark closes one window and opens the other.
xmpd marked_late marked vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ drives the slave's pull-up
xmnd marked_late marked vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ drives the slave's pull-up

xmpt1a master_stack1 toggle_q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ master, settles between marks
xmpt1b toggle_master marked master_stack1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ master, settles between marks
xmnt1b toggle_master markedb master_stack2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master, settles between marks
xmnt1a master_stack2 toggle_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ master, settles between marks
xmpt2 master_back toggle_master vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ feeds the master keeper only
xmnt2 master_back toggle_master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feeds the master keeper only
xmpt3a master_keep1 master_back vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak master keeper
xmpt3b toggle_master markedb master_keep1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak master keeper
xmnt3b toggle_master marked master_keep2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weak master keeper
xmnt3a master_keep2 master_back vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weak master keeper

xmpt4a slave_stack1 toggle_master vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ closing edge, on the window's path
xmpt4b toggle_qb marked_late slave_stack1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ closing edge, on the window's path
xmnt4b toggle_qb marked slave_stack2 vss sg13_lv_nmos w=2u l=0.13u ng=2 $ opening edge, on the window's path
xmnt4a slave_stack2 toggle_master vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ opening edge, on the window's path
xmpt5 toggle_q toggle_qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ drives the latch and the keepers
xmnt5 toggle_q toggle_qb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ drives the latch and the keepers, closing edge
xmpt7 toggle_qb clearn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ beats the weak slave keeper
xmpt6a slave_keep1 toggle_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak slave keeper
xmpt6b toggle_qb marked slave_keep1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak slave keeper
xmnt6a toggle_qb markedb slave_keep2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weak slave keeper
xmnt6b slave_keep2 toggle_q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ weak slave keeper

* window latch
* open follows the toggle only while clock_late is low, when the nand holds
* gclk low.
xmpw1a latch_stack1 toggle_q vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ closes open within the half cycle at slow
xmpw1b latch_first clock_late latch_stack1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ closes open within the half cycle at slow
xmnw1 latch_first toggle_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ falls while the latch is closed, not timed
xmpw2a latch_stack2 clock_late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ opens within 60 ps of falling clock_late at slow
xmpw2b open latch_first latch_stack2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ opens within 60 ps of falling clock_late at slow
xmnw2 open latch_first vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ closes open within the half cycle at slow
xmnr open clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ not timed

* gated clock, high while clock_late is high and the window is open
xmp7a gated_clockb clock_late vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ wide to keep the gclk duty near half at slow
xmp7b gated_clockb open vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ only switches at window edges
xmn7a gated_clockb clock_late nand_stack vss sg13_lv_nmos w=2u l=0.13u ng=2 $ series pair
xmn7b nand_stack open vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ series pair
xmpo gclk gated_clockb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ edges like the converter into the first stage
xmno gclk gated_clockb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ edges like the converter into the first stage

* gated clock, counter B
* B counts while the latched window is low, from open itself, so that each
* clock_late edge goes to exactly one counter. Its nand takes the inverse of
* open one inverter late and clock_late two inverters late, so open has more
* time to settle there than at A's nand. A second latch on toggle_qb got the
* closing edge up to 6 ps before clock_late rose at fast devices, because
* toggle_qb leads toggle_q by an inverter.
xmpv openb open vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ light load on open
xmnv openb open vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ light load on open
xmpd1 clock_late_n clock_late vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ full swing at slow and 4.75 GHz
xmnd1 clock_late_n clock_late vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ full swing at slow and 4.75 GHz
xmpd2 clock_late_b clock_late_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 $ drives the nand
xmnd2 clock_late_b clock_late_n vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 $ drives the nand
xmp8a gated_clockb_b clock_late_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ as A's nand
xmp8b gated_clockb_b openb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as A's nand
xmn8a gated_clockb_b clock_late_b nand_stack_b vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as A's nand
xmn8b nand_stack_b openb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ as A's nand
xmpo_b gclk_b gated_clockb_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ as gclk
xmno_b gclk_b gated_clockb_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ as gclk

* counter
* gclk rises with clock_late, a delayed falling clk, so the count is of falling
* clk edges in the window.
* The first stage has no keepers to stay fast. gclk stops low when the window
* closes, which leaves only its state node floating, and that holds for about
* 600 ns at fast devices and 105 C, against 256 ns of a tracking window.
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

xb0 vdd vss gclk_b clearn countb0 carry0_b tspc
xb1 vdd vss carry0_b clearn countb1 carry1_b tspc_hold
xb2 vdd vss carry1_b clearn countb2 carry2_b tspc_hold
xb3 vdd vss carry2_b clearn countb3 carry3_b tspc_hold
xb4 vdd vss carry3_b clearn countb4 carry4_b tspc_hold
xb5 vdd vss carry4_b clearn countb5 carry5_b tspc_hold
xb6 vdd vss carry5_b clearn countb6 carry6_b tspc_hold
xb7 vdd vss carry6_b clearn countb7 carry7_b tspc_hold
xb8 vdd vss carry7_b clearn countb8 carry8_b tspc_hold
xb9 vdd vss carry8_b clearn countb9 carry9_b tspc_hold
xb10 vdd vss carry9_b clearn countb10 carry10_b tspc_hold
xb11 vdd vss carry10_b clearn countb11 carry11_b tspc_hold

* wire estimates
xwb clkb vss cparasitic c=2f $ about 20 um, two flops
xwl clock_late vss cparasitic c=1f $ about 10 um
xwm marked vss cparasitic c=1f $ about 10 um
xwn markedb vss cparasitic c=1f $ about 10 um
xwg gclk vss cparasitic c=1f $ about 10 um
xwgb gclk_b vss cparasitic c=1f $ about 10 um
xwlb clock_late_b vss cparasitic c=1f $ about 10 um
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
xwcb0 carry0_b vss cparasitic c=1f $ about 10 um
xwcb1 carry1_b vss cparasitic c=1f $ about 10 um
xwcb2 carry2_b vss cparasitic c=1f $ about 10 um
xwcb3 carry3_b vss cparasitic c=1f $ about 10 um
xwcb4 carry4_b vss cparasitic c=1f $ about 10 um
xwcb5 carry5_b vss cparasitic c=1f $ about 10 um
xwcb6 carry6_b vss cparasitic c=1f $ about 10 um
xwcb7 carry7_b vss cparasitic c=1f $ about 10 um
xwcb8 carry8_b vss cparasitic c=1f $ about 10 um
xwcb9 carry9_b vss cparasitic c=1f $ about 10 um
xwcb10 carry10_b vss cparasitic c=1f $ about 10 um
.ends
