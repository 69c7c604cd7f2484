* ============================================================================
* sense_pair.spice
* Two trimmed StrongARM sense amplifiers of one bit
* ============================================================================
.include gates.spice

* ----------------------------------------------------------------------------
* Trim capacitor unit and half unit
* ----------------------------------------------------------------------------
* An NMOS capacitor with its gate on a latch node and its source and drain on
* a control node. The channel forms while the control is low and the latch
* node is high, so a low control switches the unit in. The width sets a
* step of about 2.2 mV at slow and sf, where the step is least.
.subckt sense_pair_unit g c vss
XMC c g c vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
.ends sense_pair_unit

* half the unit's width, for rounding during the search
.subckt sense_pair_half g c vss
XMC c g c vss sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u
.ends sense_pair_half

* ----------------------------------------------------------------------------
* Amplifier with trim and SR latch
* ----------------------------------------------------------------------------
* oa falls when bl is above blb, and the latch then sets dec. Capacitance on
* oa (trim_p) delays that side and moves the decision toward dec = 0.
.subckt sense_pair_amp sae bl blb trim_p0 trim_p1 trim_p2 trim_p3 trim_n0 trim_n1 trim_n2 trim_n3 half_p half_n dec vdd vss

* tail, moderate to hold the input overdrive down
XMT  tail sae vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* input pair, area for matching
XMIA da   bl  tail vss sg13_lv_nmos w=8u   l=0.4u  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMIB db   blb tail vss sg13_lv_nmos w=8u   l=0.4u  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* latch nmos, area for matching
* Its threshold mismatch reaches the input almost one to one, since the input
* pair leaves saturation early at a common mode near vdd.
XMNA oa   ob  da   vss sg13_lv_nmos w=10u  l=0.3u  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
XMNB ob   oa  db   vss sg13_lv_nmos w=10u  l=0.3u  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u

* latch pmos, longer for matching
XMPA oa   ob  vdd  vdd sg13_lv_pmos w=4u   l=0.3u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMPB ob   oa  vdd  vdd sg13_lv_pmos w=4u   l=0.3u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* reset and equaliser, wide enough that no decision leaves an imbalance
XMRA oa   sae vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMRB ob   sae vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMRC da   sae vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMRD db   sae vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMEQ oa   sae ob   vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* trim controls, minimum, static
XIP0 trim_p0 cp0 vdd vss gate_inv wn=0.15u wp=0.3u
XIP1 trim_p1 cp1 vdd vss gate_inv wn=0.15u wp=0.3u
XIP2 trim_p2 cp2 vdd vss gate_inv wn=0.15u wp=0.3u
XIP3 trim_p3 cp3 vdd vss gate_inv wn=0.15u wp=0.3u
XIPH half_p  cph vdd vss gate_inv wn=0.15u wp=0.3u
XIN0 trim_n0 cn0 vdd vss gate_inv wn=0.15u wp=0.3u
XIN1 trim_n1 cn1 vdd vss gate_inv wn=0.15u wp=0.3u
XIN2 trim_n2 cn2 vdd vss gate_inv wn=0.15u wp=0.3u
XIN3 trim_n3 cn3 vdd vss gate_inv wn=0.15u wp=0.3u
XINH half_n  cnh vdd vss gate_inv wn=0.15u wp=0.3u

* p trim on oa
XCP0  oa cp0 vss sense_pair_unit
XCP1A oa cp1 vss sense_pair_unit
XCP1B oa cp1 vss sense_pair_unit
XCP2A oa cp2 vss sense_pair_unit
XCP2B oa cp2 vss sense_pair_unit
XCP2C oa cp2 vss sense_pair_unit
XCP2D oa cp2 vss sense_pair_unit
XCP3A oa cp3 vss sense_pair_unit
XCP3B oa cp3 vss sense_pair_unit
XCP3C oa cp3 vss sense_pair_unit
XCP3D oa cp3 vss sense_pair_unit
XCP3E oa cp3 vss sense_pair_unit
XCP3F oa cp3 vss sense_pair_unit
XCP3G oa cp3 vss sense_pair_unit
XCP3H oa cp3 vss sense_pair_unit
XCPH  oa cph vss sense_pair_half

* n trim on ob
XCN0  ob cn0 vss sense_pair_unit
XCN1A ob cn1 vss sense_pair_unit
XCN1B ob cn1 vss sense_pair_unit
XCN2A ob cn2 vss sense_pair_unit
XCN2B ob cn2 vss sense_pair_unit
XCN2C ob cn2 vss sense_pair_unit
XCN2D ob cn2 vss sense_pair_unit
XCN3A ob cn3 vss sense_pair_unit
XCN3B ob cn3 vss sense_pair_unit
XCN3C ob cn3 vss sense_pair_unit
XCN3D ob cn3 vss sense_pair_unit
XCN3E ob cn3 vss sense_pair_unit
XCN3F ob cn3 vss sense_pair_unit
XCN3G ob cn3 vss sense_pair_unit
XCN3H ob cn3 vss sense_pair_unit
XCNH  ob cnh vss sense_pair_half

* latch node buffers
* A NAND input straight on oa or ob loads it by the latch's state and shifts
* the next decision by about a millivolt. Both nodes dip together to about
* 0.62 V before they part at a 100 mV split, so the first inverter switches
* near 0.5 V and never fires on both sides in a read.
XBA1 oa sa  vdd vss gate_inv wn=1u wp=0.3u
XBA2 sa san vdd vss gate_inv wn=1u wp=0.6u
XBB1 ob sb  vdd vss gate_inv wn=1u wp=0.3u
XBB2 sb sbn vdd vss gate_inv wn=1u wp=0.6u

* NAND SR latch, holds dec through reset, drives the C-element
XLA san decb dec  vdd vss gate_nand2 wn=0.8u wp=1.2u
XLB sbn dec  decb vdd vss gate_nand2 wn=0.8u wp=1.2u

* wire loads
XCWA oa vss cparasitic c=2f
XCWB ob vss cparasitic c=2f

.ends sense_pair_amp

* ----------------------------------------------------------------------------
* Pair of one bit
* ----------------------------------------------------------------------------
.subckt sense_pair sae bl1 blb1 bl2 blb2 trim_p10 trim_p11 trim_p12 trim_p13 trim_n10 trim_n11 trim_n12 trim_n13 half_p1 half_n1 trim_p20 trim_p21 trim_p22 trim_p23 trim_n20 trim_n21 trim_n22 trim_n23 half_p2 half_n2 dec1 dec2 vdd vss
XA1 sae bl1 blb1 trim_p10 trim_p11 trim_p12 trim_p13 trim_n10 trim_n11 trim_n12 trim_n13 half_p1 half_n1 dec1 vdd vss sense_pair_amp
XA2 sae bl2 blb2 trim_p20 trim_p21 trim_p22 trim_p23 trim_n20 trim_n21 trim_n22 trim_n23 half_p2 half_n2 dec2 vdd vss sense_pair_amp
XCW1 sae vss cparasitic c=3f
.ends sense_pair
