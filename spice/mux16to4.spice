.subckt mux16to4 data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ ck4 ck4b d3 d2 d1 d0 clk_par vdd vss

* divide by 4, johnson counter
* q and qb come from the two sides of the slave, so every select and its complement switch together
xdivider1 q2b ck4 ck4b q1 q1b vdd vss mux_counter_flop
xdivider2 q1 ck4 ck4b q2 q2b vdd vss mux_counter_flop

* timing generator
* the first group of a word is selected in state 01, right after q1 falls and the word is latched
* the input that switches a select high goes to b, next to the output
xselect1 q2b q1 s1 vdd vss nor2
xselect2 q1 q2 s2 vdd vss nor2
xselect3 q2 q1b s3 vdd vss nor2
xselect4 q1b q2b s4 vdd vss nor2

* complements for the pmos halves of the selectors
xselectb1 q2 q1b s1b vdd vss mux_nand2
xselectb2 q1b q2b s2b vdd vss mux_nand2
xselectb3 q2b q1 s3b vdd vss mux_nand2
xselectb4 q1 q2 s4b vdd vss mux_nand2

* word clock, taken from q1b to keep q1 light
xclockpredriver q1b clock_predrive vdd vss inv
xlatchclock clock_predrive latch_clock vdd vss mux_clock_inverter
xparallelclock latch_clock clk_par vdd vss mux_clock_driver

* input storage, all closing on the falling edge of clk_par
* the first two groups are read only while their latches hold, so plain latches serve there
* and keep the latch delay out of the path that starts a word
xlatch15 data15 latch_clock clk_par inverse15 vdd vss mux_latch
xlatch14 data14 latch_clock clk_par inverse14 vdd vss mux_latch
xlatch13 data13 latch_clock clk_par inverse13 vdd vss mux_latch
xlatch12 data12 latch_clock clk_par inverse12 vdd vss mux_latch
xlatch11 data11 latch_clock clk_par inverse11 vdd vss mux_latch
xlatch10 data10 latch_clock clk_par inverse10 vdd vss mux_latch
xlatch9 data9 latch_clock clk_par inverse9 vdd vss mux_latch
xlatch8 data8 latch_clock clk_par inverse8 vdd vss mux_latch
xflop7 data7 latch_clock clk_par held7 inverse7 vdd vss dff
xflop6 data6 latch_clock clk_par held6 inverse6 vdd vss dff
xflop5 data5 latch_clock clk_par held5 inverse5 vdd vss dff
xflop4 data4 latch_clock clk_par held4 inverse4 vdd vss dff
xflop3 data3 latch_clock clk_par held3 inverse3 vdd vss dff
xflop2 data2 latch_clock clk_par held2 inverse2 vdd vss dff
xflop1 data1 latch_clock clk_par held1 inverse1 vdd vss dff
xflop0 data0 latch_clock clk_par held0 inverse0 vdd vss dff

* selectors, fed with the inverted stored bits
xselector3 inverse15 inverse11 inverse7 inverse3 s1 s2 s3 s4 s1b s2b s3b s4b d3 vdd vss mux_selector4
xselector2 inverse14 inverse10 inverse6 inverse2 s1 s2 s3 s4 s1b s2b s3b s4b d2 vdd vss mux_selector4
xselector1 inverse13 inverse9 inverse5 inverse1 s1 s2 s3 s4 s1b s2b s3b s4b d1 vdd vss mux_selector4
xselector0 inverse12 inverse8 inverse4 inverse0 s1 s2 s3 s4 s1b s2b s3b s4b d0 vdd vss mux_selector4

* estimated wire
cw_ck4 ck4 vss 4f
cw_ck4b ck4b vss 4f
cw_q1 q1 vss 5f
cw_q1b q1b vss 4f
cw_q2 q2 vss 4f
cw_q2b q2b vss 5f
cw_s1 s1 vss 8f
cw_s2 s2 vss 8f
cw_s3 s3 vss 8f
cw_s4 s4 vss 8f
cw_s1b s1b vss 8f
cw_s2b s2b vss 8f
cw_s3b s3b vss 8f
cw_s4b s4b vss 8f
cw_clock_predrive clock_predrive vss 2f
cw_latch_clock latch_clock vss 25f
cw_clk_par clk_par vss 25f
cw_inverse15 inverse15 vss 3f
cw_inverse14 inverse14 vss 3f
cw_inverse13 inverse13 vss 3f
cw_inverse12 inverse12 vss 3f
cw_inverse11 inverse11 vss 3f
cw_inverse10 inverse10 vss 3f
cw_inverse9 inverse9 vss 3f
cw_inverse8 inverse8 vss 3f
cw_inverse7 inverse7 vss 3f
cw_inverse6 inverse6 vss 3f
cw_inverse5 inverse5 vss 3f
cw_inverse4 inverse4 vss 3f
cw_inverse3 inverse3 vss 3f
cw_inverse2 inverse2 vss 3f
cw_inverse1 inverse1 vss 3f
cw_inverse0 inverse0 vss 3f
cw_d3 d3 vss 3f
cw_d2 d2 vss 3f
cw_d1 d1 vss 3f
cw_d0 d0 vss 3f
.ends
