sa_cal in d_cosim against 16 behavioural comparators
* ============================================================================
* sa_cal_cosim.sp
* Calibration logic searching known comparator offsets
* ============================================================================
* Run by tests/test_sa_cal.py from a folder that holds the kit's .spiceinit
* and sa_cal_io.spice with $ROOT filled in.

.param vdd=1.2
.csparam supply={vdd}

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include sa_cal_io.spice

* ----------------------------------------------------------------------------
* Comparator model
* ----------------------------------------------------------------------------
* lean is the input offset in LSB less the trim. trim_p and half_p move the
* decision toward 0, trim_n and half_n toward 1. The decision is taken at the
* falling clk edge and held, like the SR latch, until the next one. flip
* inverts the decision of a chosen cycle to test the majority vote.
.subckt comparator tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 hp hn clk flip dec vdd offset=0
blean lean 0 v = {offset}
+ - (v(tp0) + 2*v(tp1) + 4*v(tp2) + 8*v(tp3)) / v(vdd)
+ + (v(tn0) + 2*v(tn1) + 4*v(tn2) + 8*v(tn3)) / v(vdd)
+ + 0.5 * (v(hn) - v(hp)) / v(vdd)

* A lean of exactly zero decides 0.
alean [lean] [lean_d] lean_bridge
.model lean_bridge adc_bridge in_low=1m in_high=1m rise_delay=10p fall_delay=10p
alogic [clk flip] [clk_d flip_d] logic_bridge
.model logic_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

axor [lean_d flip_d] decision xor_gate
.model xor_gate d_xor rise_delay=10p fall_delay=10p
ainv clk_d clk_n inverter
.model inverter d_inverter rise_delay=10p fall_delay=10p
alatch decision clk_n null null dec_d null sense_latch
.model sense_latch d_dff clk_delay=100p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

aout [dec_d] [dec] dec_bridge
.model dec_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends comparator

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* Rising clk edges at 10 ns, 20 ns and so on. rst_n is released at 35 ns, so
* the first edge after release is at 40 ns. The supply node is vdd_pin
* because the logic's instance line is too long for a node named vdd.
vpin vdd_pin 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 80p 80p 4.92n 10n)
rclk clk_source clk 300
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 35n 0 35.08n {vdd})
rrst rst_source rst_n 300
crst rst_n 0 20f

* Decisions flipped in the sense of cycle S, S+1 or S+2 of each step, which
* starts at edge S, and in lane 10 also in cycle S-1, whose decision the
* logic discards. The senses fall at 55 ns, 65 ns and so on.
vflip5  flip5  0 pulse(0 {vdd} 61n 50p 50p 8n  40n)
vflip6  flip6  0 pulse(0 {vdd} 71n 50p 50p 8n  40n)
vflip9  flip9  0 pulse(0 {vdd} 81n 50p 50p 8n  40n)
vflip10 flip10 0 pulse(0 {vdd} 51n 50p 50p 18n 40n)
vsteady steady 0 0

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
xlogic clk rst_n
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ cal cal_done
+ trim_p0_0 trim_p0_1 trim_p0_2 trim_p0_3 trim_p1_0 trim_p1_1 trim_p1_2 trim_p1_3
+ trim_p2_0 trim_p2_1 trim_p2_2 trim_p2_3 trim_p3_0 trim_p3_1 trim_p3_2 trim_p3_3
+ trim_p4_0 trim_p4_1 trim_p4_2 trim_p4_3 trim_p5_0 trim_p5_1 trim_p5_2 trim_p5_3
+ trim_p6_0 trim_p6_1 trim_p6_2 trim_p6_3 trim_p7_0 trim_p7_1 trim_p7_2 trim_p7_3
+ trim_p8_0 trim_p8_1 trim_p8_2 trim_p8_3 trim_p9_0 trim_p9_1 trim_p9_2 trim_p9_3
+ trim_p10_0 trim_p10_1 trim_p10_2 trim_p10_3 trim_p11_0 trim_p11_1 trim_p11_2 trim_p11_3
+ trim_p12_0 trim_p12_1 trim_p12_2 trim_p12_3 trim_p13_0 trim_p13_1 trim_p13_2 trim_p13_3
+ trim_p14_0 trim_p14_1 trim_p14_2 trim_p14_3 trim_p15_0 trim_p15_1 trim_p15_2 trim_p15_3
+ trim_n0_0 trim_n0_1 trim_n0_2 trim_n0_3 trim_n1_0 trim_n1_1 trim_n1_2 trim_n1_3
+ trim_n2_0 trim_n2_1 trim_n2_2 trim_n2_3 trim_n3_0 trim_n3_1 trim_n3_2 trim_n3_3
+ trim_n4_0 trim_n4_1 trim_n4_2 trim_n4_3 trim_n5_0 trim_n5_1 trim_n5_2 trim_n5_3
+ trim_n6_0 trim_n6_1 trim_n6_2 trim_n6_3 trim_n7_0 trim_n7_1 trim_n7_2 trim_n7_3
+ trim_n8_0 trim_n8_1 trim_n8_2 trim_n8_3 trim_n9_0 trim_n9_1 trim_n9_2 trim_n9_3
+ trim_n10_0 trim_n10_1 trim_n10_2 trim_n10_3 trim_n11_0 trim_n11_1 trim_n11_2 trim_n11_3
+ trim_n12_0 trim_n12_1 trim_n12_2 trim_n12_3 trim_n13_0 trim_n13_1 trim_n13_2 trim_n13_3
+ trim_n14_0 trim_n14_1 trim_n14_2 trim_n14_3 trim_n15_0 trim_n15_1 trim_n15_2 trim_n15_3
+ half_p0 half_p1 half_p2 half_p3 half_p4 half_p5 half_p6 half_p7
+ half_p8 half_p9 half_p10 half_p11 half_p12 half_p13 half_p14 half_p15
+ half_n0 half_n1 half_n2 half_n3 half_n4 half_n5 half_n6 half_n7
+ half_n8 half_n9 half_n10 half_n11 half_n12 half_n13 half_n14 half_n15
+ vdd_pin 0 sa_cal_io

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* Offsets in LSB of both signs, k + 0.3 and k + 0.7, one at zero and one
* beyond the range.
xlane0  trim_p0_0  trim_p0_1  trim_p0_2  trim_p0_3  trim_n0_0  trim_n0_1  trim_n0_2  trim_n0_3  half_p0  half_n0  clk steady dec0  vdd_pin comparator offset=0
xlane1  trim_p1_0  trim_p1_1  trim_p1_2  trim_p1_3  trim_n1_0  trim_n1_1  trim_n1_2  trim_n1_3  half_p1  half_n1  clk steady dec1  vdd_pin comparator offset=0.3
xlane2  trim_p2_0  trim_p2_1  trim_p2_2  trim_p2_3  trim_n2_0  trim_n2_1  trim_n2_2  trim_n2_3  half_p2  half_n2  clk steady dec2  vdd_pin comparator offset=-0.7
xlane3  trim_p3_0  trim_p3_1  trim_p3_2  trim_p3_3  trim_n3_0  trim_n3_1  trim_n3_2  trim_n3_3  half_p3  half_n3  clk steady dec3  vdd_pin comparator offset=2.3
xlane4  trim_p4_0  trim_p4_1  trim_p4_2  trim_p4_3  trim_n4_0  trim_n4_1  trim_n4_2  trim_n4_3  half_p4  half_n4  clk steady dec4  vdd_pin comparator offset=-2.7
xlane5  trim_p5_0  trim_p5_1  trim_p5_2  trim_p5_3  trim_n5_0  trim_n5_1  trim_n5_2  trim_n5_3  half_p5  half_n5  clk flip5  dec5  vdd_pin comparator offset=5.7
xlane6  trim_p6_0  trim_p6_1  trim_p6_2  trim_p6_3  trim_n6_0  trim_n6_1  trim_n6_2  trim_n6_3  half_p6  half_n6  clk flip6  dec6  vdd_pin comparator offset=-6.3
xlane7  trim_p7_0  trim_p7_1  trim_p7_2  trim_p7_3  trim_n7_0  trim_n7_1  trim_n7_2  trim_n7_3  half_p7  half_n7  clk steady dec7  vdd_pin comparator offset=7.7
xlane8  trim_p8_0  trim_p8_1  trim_p8_2  trim_p8_3  trim_n8_0  trim_n8_1  trim_n8_2  trim_n8_3  half_p8  half_n8  clk steady dec8  vdd_pin comparator offset=-7.3
xlane9  trim_p9_0  trim_p9_1  trim_p9_2  trim_p9_3  trim_n9_0  trim_n9_1  trim_n9_2  trim_n9_3  half_p9  half_n9  clk flip9  dec9  vdd_pin comparator offset=10.3
xlane10 trim_p10_0 trim_p10_1 trim_p10_2 trim_p10_3 trim_n10_0 trim_n10_1 trim_n10_2 trim_n10_3 half_p10 half_n10 clk flip10 dec10 vdd_pin comparator offset=-12.7
xlane11 trim_p11_0 trim_p11_1 trim_p11_2 trim_p11_3 trim_n11_0 trim_n11_1 trim_n11_2 trim_n11_3 half_p11 half_n11 clk steady dec11 vdd_pin comparator offset=14.3
xlane12 trim_p12_0 trim_p12_1 trim_p12_2 trim_p12_3 trim_n12_0 trim_n12_1 trim_n12_2 trim_n12_3 half_p12 half_n12 clk steady dec12 vdd_pin comparator offset=-14.7
xlane13 trim_p13_0 trim_p13_1 trim_p13_2 trim_p13_3 trim_n13_0 trim_n13_1 trim_n13_2 trim_n13_3 half_p13 half_n13 clk steady dec13 vdd_pin comparator offset=17.0
xlane14 trim_p14_0 trim_p14_1 trim_p14_2 trim_p14_3 trim_n14_0 trim_n14_1 trim_n14_2 trim_n14_3 half_p14 half_n14 clk steady dec14 vdd_pin comparator offset=-0.3
xlane15 trim_p15_0 trim_p15_1 trim_p15_2 trim_p15_3 trim_n15_0 trim_n15_1 trim_n15_2 trim_n15_3 half_p15 half_n15 clk steady dec15 vdd_pin comparator offset=3.7

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* 155 ns lies within the search, 305 ns and 345 ns after it, all mid-cycle.
.control
tran 1n 350n
let mid = supply/2

meas tran clk_first   when v(clk)=$&mid rise=1
meas tran clk_last    when v(clk)=$&mid rise=30
meas tran t_release   when v(rst_n)=$&mid rise=1
meas tran t_cal_fall  when v(cal)=$&mid fall=1
meas tran t_done      when v(cal_done)=$&mid rise=1
let cal_level  = v(cal)/supply
let done_level = v(cal_done)/supply
meas tran cal_reset   find cal_level at=30n
meas tran cal_end     find cal_level at=345n
meas tran done_end    find done_level at=345n

let lane = 0
while lane < 16
  set p = trim_p$&lane
  set n = trim_n$&lane
  let code_p = (v({$p}_0) + 2*v({$p}_1) + 4*v({$p}_2) + 8*v({$p}_3)) / supply
  let code_n = (v({$n}_0) + 2*v({$n}_1) + 4*v({$n}_2) + 8*v({$n}_3)) / supply
  let overlap = code_p * code_n
  let half_p  = v(half_p$&lane)/supply
  let half_n  = v(half_n$&lane)/supply
  meas tran overlap$&lane       max overlap
  meas tran code_p$&lane        find code_p at=305n
  meas tran code_n$&lane        find code_n at=305n
  meas tran late_code_p$&lane   find code_p at=345n
  meas tran late_code_n$&lane   find code_n at=345n
  meas tran search_half_p$&lane find half_p at=155n
  meas tran search_half_n$&lane find half_n at=155n
  meas tran end_half_p$&lane    find half_p at=305n
  meas tran end_half_n$&lane    find half_n at=305n
  let lane = lane + 1
end
.endc

.end
