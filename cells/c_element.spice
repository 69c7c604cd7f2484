* ============================================================================
* c_element.spice
* Static Muller C-element merging the two decisions
* ============================================================================
* The hold stacks are gated by y itself, so yb is driven to a rail in every
* state and a disagreement of a and b leaves no floating node.

.subckt c_element a b y vdd vss

* main stacks, set the delay
XMP1 p1 a vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMP2 yb b p1  vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMN1 yb a n1  vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2 n1 b vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* keeper, holds yb high while y is low
XMP3 p2 y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP4 yb a p2  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5 yb b p2  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* keeper, holds yb low while y is high
XMN3 n2 y vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 yb a n2  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 yb b n2  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output, drives dout and 20 fF
XMP6 y yb vdd vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
XMN6 y yb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u

* wire load
XCW1 yb vss cparasitic c=1f

.ends c_element
