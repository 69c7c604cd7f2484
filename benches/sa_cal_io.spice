* ============================================================================
* sa_cal_io.spice
* Calibration logic in d_cosim with its pin bridges
* ============================================================================
* Typed out by benches/sa_cal_io.py. The kit's cells come from the
* including deck, and $ROOT is the project's root.
*
* ngspice 45 reads the 100th and later nodes of an instance line as
* parameters where a parameter has their name. A node vdd there becomes
* a floating node {vdd}, so an instance ties the supply ports to nodes
* such as vdd_pin, never to vdd.

.subckt sa_cal_io
+ clk rst_n dec0 dec1 dec2 dec3 dec4 dec5
+ dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13
+ dec14 dec15 cal cal_done trim_p0_0 trim_p0_1 trim_p0_2 trim_p0_3
+ trim_p1_0 trim_p1_1 trim_p1_2 trim_p1_3 trim_p2_0 trim_p2_1 trim_p2_2 trim_p2_3
+ trim_p3_0 trim_p3_1 trim_p3_2 trim_p3_3 trim_p4_0 trim_p4_1 trim_p4_2 trim_p4_3
+ trim_p5_0 trim_p5_1 trim_p5_2 trim_p5_3 trim_p6_0 trim_p6_1 trim_p6_2 trim_p6_3
+ trim_p7_0 trim_p7_1 trim_p7_2 trim_p7_3 trim_p8_0 trim_p8_1 trim_p8_2 trim_p8_3
+ trim_p9_0 trim_p9_1 trim_p9_2 trim_p9_3 trim_p10_0 trim_p10_1 trim_p10_2 trim_p10_3
+ trim_p11_0 trim_p11_1 trim_p11_2 trim_p11_3 trim_p12_0 trim_p12_1 trim_p12_2 trim_p12_3
+ trim_p13_0 trim_p13_1 trim_p13_2 trim_p13_3 trim_p14_0 trim_p14_1 trim_p14_2 trim_p14_3
+ trim_p15_0 trim_p15_1 trim_p15_2 trim_p15_3 trim_n0_0 trim_n0_1 trim_n0_2 trim_n0_3
+ trim_n1_0 trim_n1_1 trim_n1_2 trim_n1_3 trim_n2_0 trim_n2_1 trim_n2_2 trim_n2_3
+ trim_n3_0 trim_n3_1 trim_n3_2 trim_n3_3 trim_n4_0 trim_n4_1 trim_n4_2 trim_n4_3
+ trim_n5_0 trim_n5_1 trim_n5_2 trim_n5_3 trim_n6_0 trim_n6_1 trim_n6_2 trim_n6_3
+ trim_n7_0 trim_n7_1 trim_n7_2 trim_n7_3 trim_n8_0 trim_n8_1 trim_n8_2 trim_n8_3
+ trim_n9_0 trim_n9_1 trim_n9_2 trim_n9_3 trim_n10_0 trim_n10_1 trim_n10_2 trim_n10_3
+ trim_n11_0 trim_n11_1 trim_n11_2 trim_n11_3 trim_n12_0 trim_n12_1 trim_n12_2 trim_n12_3
+ trim_n13_0 trim_n13_1 trim_n13_2 trim_n13_3 trim_n14_0 trim_n14_1 trim_n14_2 trim_n14_3
+ trim_n15_0 trim_n15_1 trim_n15_2 trim_n15_3 half_p0 half_p1 half_p2 half_p3
+ half_p4 half_p5 half_p6 half_p7 half_p8 half_p9 half_p10 half_p11
+ half_p12 half_p13 half_p14 half_p15 half_n0 half_n1 half_n2 half_n3
+ half_n4 half_n5 half_n6 half_n7 half_n8 half_n9 half_n10 half_n11
+ half_n12 half_n13 half_n14 half_n15 vdd vss

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The bridges are referred to ground, so vss must be node 0.
ainputs [
+ clk rst_n dec0 dec1 dec2 dec3 dec4 dec5
+ dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13
+ dec14 dec15
+ ] [
+ clk_d rst_n_d dec0_d dec1_d dec2_d dec3_d dec4_d dec5_d
+ dec6_d dec7_d dec8_d dec9_d dec10_d dec11_d dec12_d dec13_d
+ dec14_d dec15_d
+ ] sa_cal_in
.model sa_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The build folder holds the library made by `make cosim`. The delay
* stands for the flip-flops' clock to output.
alogic [
+ clk_d rst_n_d dec0_d dec1_d dec2_d dec3_d dec4_d dec5_d
+ dec6_d dec7_d dec8_d dec9_d dec10_d dec11_d dec12_d dec13_d
+ dec14_d dec15_d
+ ] [
+ cal_d cal_done_d trim_p0_0_d trim_p0_1_d trim_p0_2_d trim_p0_3_d trim_p1_0_d trim_p1_1_d
+ trim_p1_2_d trim_p1_3_d trim_p2_0_d trim_p2_1_d trim_p2_2_d trim_p2_3_d trim_p3_0_d trim_p3_1_d
+ trim_p3_2_d trim_p3_3_d trim_p4_0_d trim_p4_1_d trim_p4_2_d trim_p4_3_d trim_p5_0_d trim_p5_1_d
+ trim_p5_2_d trim_p5_3_d trim_p6_0_d trim_p6_1_d trim_p6_2_d trim_p6_3_d trim_p7_0_d trim_p7_1_d
+ trim_p7_2_d trim_p7_3_d trim_p8_0_d trim_p8_1_d trim_p8_2_d trim_p8_3_d trim_p9_0_d trim_p9_1_d
+ trim_p9_2_d trim_p9_3_d trim_p10_0_d trim_p10_1_d trim_p10_2_d trim_p10_3_d trim_p11_0_d trim_p11_1_d
+ trim_p11_2_d trim_p11_3_d trim_p12_0_d trim_p12_1_d trim_p12_2_d trim_p12_3_d trim_p13_0_d trim_p13_1_d
+ trim_p13_2_d trim_p13_3_d trim_p14_0_d trim_p14_1_d trim_p14_2_d trim_p14_3_d trim_p15_0_d trim_p15_1_d
+ trim_p15_2_d trim_p15_3_d trim_n0_0_d trim_n0_1_d trim_n0_2_d trim_n0_3_d trim_n1_0_d trim_n1_1_d
+ trim_n1_2_d trim_n1_3_d trim_n2_0_d trim_n2_1_d trim_n2_2_d trim_n2_3_d trim_n3_0_d trim_n3_1_d
+ trim_n3_2_d trim_n3_3_d trim_n4_0_d trim_n4_1_d trim_n4_2_d trim_n4_3_d trim_n5_0_d trim_n5_1_d
+ trim_n5_2_d trim_n5_3_d trim_n6_0_d trim_n6_1_d trim_n6_2_d trim_n6_3_d trim_n7_0_d trim_n7_1_d
+ trim_n7_2_d trim_n7_3_d trim_n8_0_d trim_n8_1_d trim_n8_2_d trim_n8_3_d trim_n9_0_d trim_n9_1_d
+ trim_n9_2_d trim_n9_3_d trim_n10_0_d trim_n10_1_d trim_n10_2_d trim_n10_3_d trim_n11_0_d trim_n11_1_d
+ trim_n11_2_d trim_n11_3_d trim_n12_0_d trim_n12_1_d trim_n12_2_d trim_n12_3_d trim_n13_0_d trim_n13_1_d
+ trim_n13_2_d trim_n13_3_d trim_n14_0_d trim_n14_1_d trim_n14_2_d trim_n14_3_d trim_n15_0_d trim_n15_1_d
+ trim_n15_2_d trim_n15_3_d half_p0_d half_p1_d half_p2_d half_p3_d half_p4_d half_p5_d
+ half_p6_d half_p7_d half_p8_d half_p9_d half_p10_d half_p11_d half_p12_d half_p13_d
+ half_p14_d half_p15_d half_n0_d half_n1_d half_n2_d half_n3_d half_n4_d half_n5_d
+ half_n6_d half_n7_d half_n8_d half_n9_d half_n10_d half_n11_d half_n12_d half_n13_d
+ half_n14_d half_n15_d
+ ] sa_cal_logic
.model sa_cal_logic d_cosim simulation="$ROOT/build/sa_cal/sa_cal_cosim.so"
+ delay=300p

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
aoutputs [
+ cal_d cal_done_d trim_p0_0_d trim_p0_1_d trim_p0_2_d trim_p0_3_d trim_p1_0_d trim_p1_1_d
+ trim_p1_2_d trim_p1_3_d trim_p2_0_d trim_p2_1_d trim_p2_2_d trim_p2_3_d trim_p3_0_d trim_p3_1_d
+ trim_p3_2_d trim_p3_3_d trim_p4_0_d trim_p4_1_d trim_p4_2_d trim_p4_3_d trim_p5_0_d trim_p5_1_d
+ trim_p5_2_d trim_p5_3_d trim_p6_0_d trim_p6_1_d trim_p6_2_d trim_p6_3_d trim_p7_0_d trim_p7_1_d
+ trim_p7_2_d trim_p7_3_d trim_p8_0_d trim_p8_1_d trim_p8_2_d trim_p8_3_d trim_p9_0_d trim_p9_1_d
+ trim_p9_2_d trim_p9_3_d trim_p10_0_d trim_p10_1_d trim_p10_2_d trim_p10_3_d trim_p11_0_d trim_p11_1_d
+ trim_p11_2_d trim_p11_3_d trim_p12_0_d trim_p12_1_d trim_p12_2_d trim_p12_3_d trim_p13_0_d trim_p13_1_d
+ trim_p13_2_d trim_p13_3_d trim_p14_0_d trim_p14_1_d trim_p14_2_d trim_p14_3_d trim_p15_0_d trim_p15_1_d
+ trim_p15_2_d trim_p15_3_d trim_n0_0_d trim_n0_1_d trim_n0_2_d trim_n0_3_d trim_n1_0_d trim_n1_1_d
+ trim_n1_2_d trim_n1_3_d trim_n2_0_d trim_n2_1_d trim_n2_2_d trim_n2_3_d trim_n3_0_d trim_n3_1_d
+ trim_n3_2_d trim_n3_3_d trim_n4_0_d trim_n4_1_d trim_n4_2_d trim_n4_3_d trim_n5_0_d trim_n5_1_d
+ trim_n5_2_d trim_n5_3_d trim_n6_0_d trim_n6_1_d trim_n6_2_d trim_n6_3_d trim_n7_0_d trim_n7_1_d
+ trim_n7_2_d trim_n7_3_d trim_n8_0_d trim_n8_1_d trim_n8_2_d trim_n8_3_d trim_n9_0_d trim_n9_1_d
+ trim_n9_2_d trim_n9_3_d trim_n10_0_d trim_n10_1_d trim_n10_2_d trim_n10_3_d trim_n11_0_d trim_n11_1_d
+ trim_n11_2_d trim_n11_3_d trim_n12_0_d trim_n12_1_d trim_n12_2_d trim_n12_3_d trim_n13_0_d trim_n13_1_d
+ trim_n13_2_d trim_n13_3_d trim_n14_0_d trim_n14_1_d trim_n14_2_d trim_n14_3_d trim_n15_0_d trim_n15_1_d
+ trim_n15_2_d trim_n15_3_d half_p0_d half_p1_d half_p2_d half_p3_d half_p4_d half_p5_d
+ half_p6_d half_p7_d half_p8_d half_p9_d half_p10_d half_p11_d half_p12_d half_p13_d
+ half_p14_d half_p15_d half_n0_d half_n1_d half_n2_d half_n3_d half_n4_d half_n5_d
+ half_n6_d half_n7_d half_n8_d half_n9_d half_n10_d half_n11_d half_n12_d half_n13_d
+ half_n14_d half_n15_d
+ ] [
+ cal_a cal_done_a trim_p0_0_a trim_p0_1_a trim_p0_2_a trim_p0_3_a trim_p1_0_a trim_p1_1_a
+ trim_p1_2_a trim_p1_3_a trim_p2_0_a trim_p2_1_a trim_p2_2_a trim_p2_3_a trim_p3_0_a trim_p3_1_a
+ trim_p3_2_a trim_p3_3_a trim_p4_0_a trim_p4_1_a trim_p4_2_a trim_p4_3_a trim_p5_0_a trim_p5_1_a
+ trim_p5_2_a trim_p5_3_a trim_p6_0_a trim_p6_1_a trim_p6_2_a trim_p6_3_a trim_p7_0_a trim_p7_1_a
+ trim_p7_2_a trim_p7_3_a trim_p8_0_a trim_p8_1_a trim_p8_2_a trim_p8_3_a trim_p9_0_a trim_p9_1_a
+ trim_p9_2_a trim_p9_3_a trim_p10_0_a trim_p10_1_a trim_p10_2_a trim_p10_3_a trim_p11_0_a trim_p11_1_a
+ trim_p11_2_a trim_p11_3_a trim_p12_0_a trim_p12_1_a trim_p12_2_a trim_p12_3_a trim_p13_0_a trim_p13_1_a
+ trim_p13_2_a trim_p13_3_a trim_p14_0_a trim_p14_1_a trim_p14_2_a trim_p14_3_a trim_p15_0_a trim_p15_1_a
+ trim_p15_2_a trim_p15_3_a trim_n0_0_a trim_n0_1_a trim_n0_2_a trim_n0_3_a trim_n1_0_a trim_n1_1_a
+ trim_n1_2_a trim_n1_3_a trim_n2_0_a trim_n2_1_a trim_n2_2_a trim_n2_3_a trim_n3_0_a trim_n3_1_a
+ trim_n3_2_a trim_n3_3_a trim_n4_0_a trim_n4_1_a trim_n4_2_a trim_n4_3_a trim_n5_0_a trim_n5_1_a
+ trim_n5_2_a trim_n5_3_a trim_n6_0_a trim_n6_1_a trim_n6_2_a trim_n6_3_a trim_n7_0_a trim_n7_1_a
+ trim_n7_2_a trim_n7_3_a trim_n8_0_a trim_n8_1_a trim_n8_2_a trim_n8_3_a trim_n9_0_a trim_n9_1_a
+ trim_n9_2_a trim_n9_3_a trim_n10_0_a trim_n10_1_a trim_n10_2_a trim_n10_3_a trim_n11_0_a trim_n11_1_a
+ trim_n11_2_a trim_n11_3_a trim_n12_0_a trim_n12_1_a trim_n12_2_a trim_n12_3_a trim_n13_0_a trim_n13_1_a
+ trim_n13_2_a trim_n13_3_a trim_n14_0_a trim_n14_1_a trim_n14_2_a trim_n14_3_a trim_n15_0_a trim_n15_1_a
+ trim_n15_2_a trim_n15_3_a half_p0_a half_p1_a half_p2_a half_p3_a half_p4_a half_p5_a
+ half_p6_a half_p7_a half_p8_a half_p9_a half_p10_a half_p11_a half_p12_a half_p13_a
+ half_p14_a half_p15_a half_n0_a half_n1_a half_n2_a half_n3_a half_n4_a half_n5_a
+ half_n6_a half_n7_a half_n8_a half_n9_a half_n10_a half_n11_a half_n12_a half_n13_a
+ half_n14_a half_n15_a
+ ] sa_cal_out
.model sa_cal_out dac_bridge out_low=0 out_high={vdd}
+ t_rise=50p t_fall=50p

xbuf_cal        cal        cal_a        vdd vss sg13g2_buf_1
xbuf_cal_done   cal_done   cal_done_a   vdd vss sg13g2_buf_1
xbuf_trim_p0_0  trim_p0_0  trim_p0_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p0_1  trim_p0_1  trim_p0_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p0_2  trim_p0_2  trim_p0_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p0_3  trim_p0_3  trim_p0_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p1_0  trim_p1_0  trim_p1_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p1_1  trim_p1_1  trim_p1_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p1_2  trim_p1_2  trim_p1_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p1_3  trim_p1_3  trim_p1_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p2_0  trim_p2_0  trim_p2_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p2_1  trim_p2_1  trim_p2_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p2_2  trim_p2_2  trim_p2_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p2_3  trim_p2_3  trim_p2_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p3_0  trim_p3_0  trim_p3_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p3_1  trim_p3_1  trim_p3_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p3_2  trim_p3_2  trim_p3_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p3_3  trim_p3_3  trim_p3_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p4_0  trim_p4_0  trim_p4_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p4_1  trim_p4_1  trim_p4_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p4_2  trim_p4_2  trim_p4_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p4_3  trim_p4_3  trim_p4_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p5_0  trim_p5_0  trim_p5_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p5_1  trim_p5_1  trim_p5_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p5_2  trim_p5_2  trim_p5_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p5_3  trim_p5_3  trim_p5_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p6_0  trim_p6_0  trim_p6_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p6_1  trim_p6_1  trim_p6_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p6_2  trim_p6_2  trim_p6_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p6_3  trim_p6_3  trim_p6_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p7_0  trim_p7_0  trim_p7_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p7_1  trim_p7_1  trim_p7_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p7_2  trim_p7_2  trim_p7_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p7_3  trim_p7_3  trim_p7_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p8_0  trim_p8_0  trim_p8_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p8_1  trim_p8_1  trim_p8_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p8_2  trim_p8_2  trim_p8_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p8_3  trim_p8_3  trim_p8_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p9_0  trim_p9_0  trim_p9_0_a  vdd vss sg13g2_buf_1
xbuf_trim_p9_1  trim_p9_1  trim_p9_1_a  vdd vss sg13g2_buf_1
xbuf_trim_p9_2  trim_p9_2  trim_p9_2_a  vdd vss sg13g2_buf_1
xbuf_trim_p9_3  trim_p9_3  trim_p9_3_a  vdd vss sg13g2_buf_1
xbuf_trim_p10_0 trim_p10_0 trim_p10_0_a vdd vss sg13g2_buf_1
xbuf_trim_p10_1 trim_p10_1 trim_p10_1_a vdd vss sg13g2_buf_1
xbuf_trim_p10_2 trim_p10_2 trim_p10_2_a vdd vss sg13g2_buf_1
xbuf_trim_p10_3 trim_p10_3 trim_p10_3_a vdd vss sg13g2_buf_1
xbuf_trim_p11_0 trim_p11_0 trim_p11_0_a vdd vss sg13g2_buf_1
xbuf_trim_p11_1 trim_p11_1 trim_p11_1_a vdd vss sg13g2_buf_1
xbuf_trim_p11_2 trim_p11_2 trim_p11_2_a vdd vss sg13g2_buf_1
xbuf_trim_p11_3 trim_p11_3 trim_p11_3_a vdd vss sg13g2_buf_1
xbuf_trim_p12_0 trim_p12_0 trim_p12_0_a vdd vss sg13g2_buf_1
xbuf_trim_p12_1 trim_p12_1 trim_p12_1_a vdd vss sg13g2_buf_1
xbuf_trim_p12_2 trim_p12_2 trim_p12_2_a vdd vss sg13g2_buf_1
xbuf_trim_p12_3 trim_p12_3 trim_p12_3_a vdd vss sg13g2_buf_1
xbuf_trim_p13_0 trim_p13_0 trim_p13_0_a vdd vss sg13g2_buf_1
xbuf_trim_p13_1 trim_p13_1 trim_p13_1_a vdd vss sg13g2_buf_1
xbuf_trim_p13_2 trim_p13_2 trim_p13_2_a vdd vss sg13g2_buf_1
xbuf_trim_p13_3 trim_p13_3 trim_p13_3_a vdd vss sg13g2_buf_1
xbuf_trim_p14_0 trim_p14_0 trim_p14_0_a vdd vss sg13g2_buf_1
xbuf_trim_p14_1 trim_p14_1 trim_p14_1_a vdd vss sg13g2_buf_1
xbuf_trim_p14_2 trim_p14_2 trim_p14_2_a vdd vss sg13g2_buf_1
xbuf_trim_p14_3 trim_p14_3 trim_p14_3_a vdd vss sg13g2_buf_1
xbuf_trim_p15_0 trim_p15_0 trim_p15_0_a vdd vss sg13g2_buf_1
xbuf_trim_p15_1 trim_p15_1 trim_p15_1_a vdd vss sg13g2_buf_1
xbuf_trim_p15_2 trim_p15_2 trim_p15_2_a vdd vss sg13g2_buf_1
xbuf_trim_p15_3 trim_p15_3 trim_p15_3_a vdd vss sg13g2_buf_1
xbuf_trim_n0_0  trim_n0_0  trim_n0_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n0_1  trim_n0_1  trim_n0_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n0_2  trim_n0_2  trim_n0_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n0_3  trim_n0_3  trim_n0_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n1_0  trim_n1_0  trim_n1_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n1_1  trim_n1_1  trim_n1_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n1_2  trim_n1_2  trim_n1_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n1_3  trim_n1_3  trim_n1_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n2_0  trim_n2_0  trim_n2_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n2_1  trim_n2_1  trim_n2_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n2_2  trim_n2_2  trim_n2_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n2_3  trim_n2_3  trim_n2_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n3_0  trim_n3_0  trim_n3_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n3_1  trim_n3_1  trim_n3_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n3_2  trim_n3_2  trim_n3_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n3_3  trim_n3_3  trim_n3_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n4_0  trim_n4_0  trim_n4_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n4_1  trim_n4_1  trim_n4_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n4_2  trim_n4_2  trim_n4_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n4_3  trim_n4_3  trim_n4_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n5_0  trim_n5_0  trim_n5_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n5_1  trim_n5_1  trim_n5_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n5_2  trim_n5_2  trim_n5_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n5_3  trim_n5_3  trim_n5_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n6_0  trim_n6_0  trim_n6_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n6_1  trim_n6_1  trim_n6_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n6_2  trim_n6_2  trim_n6_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n6_3  trim_n6_3  trim_n6_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n7_0  trim_n7_0  trim_n7_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n7_1  trim_n7_1  trim_n7_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n7_2  trim_n7_2  trim_n7_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n7_3  trim_n7_3  trim_n7_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n8_0  trim_n8_0  trim_n8_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n8_1  trim_n8_1  trim_n8_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n8_2  trim_n8_2  trim_n8_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n8_3  trim_n8_3  trim_n8_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n9_0  trim_n9_0  trim_n9_0_a  vdd vss sg13g2_buf_1
xbuf_trim_n9_1  trim_n9_1  trim_n9_1_a  vdd vss sg13g2_buf_1
xbuf_trim_n9_2  trim_n9_2  trim_n9_2_a  vdd vss sg13g2_buf_1
xbuf_trim_n9_3  trim_n9_3  trim_n9_3_a  vdd vss sg13g2_buf_1
xbuf_trim_n10_0 trim_n10_0 trim_n10_0_a vdd vss sg13g2_buf_1
xbuf_trim_n10_1 trim_n10_1 trim_n10_1_a vdd vss sg13g2_buf_1
xbuf_trim_n10_2 trim_n10_2 trim_n10_2_a vdd vss sg13g2_buf_1
xbuf_trim_n10_3 trim_n10_3 trim_n10_3_a vdd vss sg13g2_buf_1
xbuf_trim_n11_0 trim_n11_0 trim_n11_0_a vdd vss sg13g2_buf_1
xbuf_trim_n11_1 trim_n11_1 trim_n11_1_a vdd vss sg13g2_buf_1
xbuf_trim_n11_2 trim_n11_2 trim_n11_2_a vdd vss sg13g2_buf_1
xbuf_trim_n11_3 trim_n11_3 trim_n11_3_a vdd vss sg13g2_buf_1
xbuf_trim_n12_0 trim_n12_0 trim_n12_0_a vdd vss sg13g2_buf_1
xbuf_trim_n12_1 trim_n12_1 trim_n12_1_a vdd vss sg13g2_buf_1
xbuf_trim_n12_2 trim_n12_2 trim_n12_2_a vdd vss sg13g2_buf_1
xbuf_trim_n12_3 trim_n12_3 trim_n12_3_a vdd vss sg13g2_buf_1
xbuf_trim_n13_0 trim_n13_0 trim_n13_0_a vdd vss sg13g2_buf_1
xbuf_trim_n13_1 trim_n13_1 trim_n13_1_a vdd vss sg13g2_buf_1
xbuf_trim_n13_2 trim_n13_2 trim_n13_2_a vdd vss sg13g2_buf_1
xbuf_trim_n13_3 trim_n13_3 trim_n13_3_a vdd vss sg13g2_buf_1
xbuf_trim_n14_0 trim_n14_0 trim_n14_0_a vdd vss sg13g2_buf_1
xbuf_trim_n14_1 trim_n14_1 trim_n14_1_a vdd vss sg13g2_buf_1
xbuf_trim_n14_2 trim_n14_2 trim_n14_2_a vdd vss sg13g2_buf_1
xbuf_trim_n14_3 trim_n14_3 trim_n14_3_a vdd vss sg13g2_buf_1
xbuf_trim_n15_0 trim_n15_0 trim_n15_0_a vdd vss sg13g2_buf_1
xbuf_trim_n15_1 trim_n15_1 trim_n15_1_a vdd vss sg13g2_buf_1
xbuf_trim_n15_2 trim_n15_2 trim_n15_2_a vdd vss sg13g2_buf_1
xbuf_trim_n15_3 trim_n15_3 trim_n15_3_a vdd vss sg13g2_buf_1
xbuf_half_p0    half_p0    half_p0_a    vdd vss sg13g2_buf_1
xbuf_half_p1    half_p1    half_p1_a    vdd vss sg13g2_buf_1
xbuf_half_p2    half_p2    half_p2_a    vdd vss sg13g2_buf_1
xbuf_half_p3    half_p3    half_p3_a    vdd vss sg13g2_buf_1
xbuf_half_p4    half_p4    half_p4_a    vdd vss sg13g2_buf_1
xbuf_half_p5    half_p5    half_p5_a    vdd vss sg13g2_buf_1
xbuf_half_p6    half_p6    half_p6_a    vdd vss sg13g2_buf_1
xbuf_half_p7    half_p7    half_p7_a    vdd vss sg13g2_buf_1
xbuf_half_p8    half_p8    half_p8_a    vdd vss sg13g2_buf_1
xbuf_half_p9    half_p9    half_p9_a    vdd vss sg13g2_buf_1
xbuf_half_p10   half_p10   half_p10_a   vdd vss sg13g2_buf_1
xbuf_half_p11   half_p11   half_p11_a   vdd vss sg13g2_buf_1
xbuf_half_p12   half_p12   half_p12_a   vdd vss sg13g2_buf_1
xbuf_half_p13   half_p13   half_p13_a   vdd vss sg13g2_buf_1
xbuf_half_p14   half_p14   half_p14_a   vdd vss sg13g2_buf_1
xbuf_half_p15   half_p15   half_p15_a   vdd vss sg13g2_buf_1
xbuf_half_n0    half_n0    half_n0_a    vdd vss sg13g2_buf_1
xbuf_half_n1    half_n1    half_n1_a    vdd vss sg13g2_buf_1
xbuf_half_n2    half_n2    half_n2_a    vdd vss sg13g2_buf_1
xbuf_half_n3    half_n3    half_n3_a    vdd vss sg13g2_buf_1
xbuf_half_n4    half_n4    half_n4_a    vdd vss sg13g2_buf_1
xbuf_half_n5    half_n5    half_n5_a    vdd vss sg13g2_buf_1
xbuf_half_n6    half_n6    half_n6_a    vdd vss sg13g2_buf_1
xbuf_half_n7    half_n7    half_n7_a    vdd vss sg13g2_buf_1
xbuf_half_n8    half_n8    half_n8_a    vdd vss sg13g2_buf_1
xbuf_half_n9    half_n9    half_n9_a    vdd vss sg13g2_buf_1
xbuf_half_n10   half_n10   half_n10_a   vdd vss sg13g2_buf_1
xbuf_half_n11   half_n11   half_n11_a   vdd vss sg13g2_buf_1
xbuf_half_n12   half_n12   half_n12_a   vdd vss sg13g2_buf_1
xbuf_half_n13   half_n13   half_n13_a   vdd vss sg13g2_buf_1
xbuf_half_n14   half_n14   half_n14_a   vdd vss sg13g2_buf_1
xbuf_half_n15   half_n15   half_n15_a   vdd vss sg13g2_buf_1

.ends sa_cal_io
