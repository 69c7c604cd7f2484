* ============================================================================
* data_latch.spice
* DICE input latch of one data copy
* ============================================================================
* All four nodes are written through transmission gates while en is high.
* q comes from a C-element on x2 and x4, so a strike on one storage node
* leaves q where it is while the ring recovers.

.include gates.spice

.subckt data_latch d en enb q vdd vss

* ----------------------------------------------------------------------------
* Input inversion
* ----------------------------------------------------------------------------
XMPI db d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI db d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Write gates
* ----------------------------------------------------------------------------
* wider than the ring so the data wins
XMNW1 x1 en  d  vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPW1 x1 enb d  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNW2 x2 en  db vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPW2 x2 enb db vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNW3 x3 en  d  vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPW3 x3 enb d  vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNW4 x4 en  db vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPW4 x4 enb db vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ----------------------------------------------------------------------------
* Storage ring
* ----------------------------------------------------------------------------
* Same ring as the array cell: pull-up gated from the node before, pull-down
* from the node after. d = 1 is stored as x1 x2 x3 x4 = 1010.

* pull-ups, minimum
XMP1 x1 x4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 x2 x1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 x3 x2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP4 x4 x3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-downs, 2x the pull-up to restore a struck low node
XMN1 x1 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 x2 x3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 x3 x4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 x4 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Output C-element
* ----------------------------------------------------------------------------
* x2 and x4 both hold not d. q follows only when they agree. The stacks are
* wide so that a 100 uA strike on q at slow leaves the driver's input on
* its side of the threshold.

* stacked pull-up, 2x the pull-down
XMPC1 pc x2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPC2 q  x4 pc  vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* stacked pull-down
XMNC2 q  x4 nc  vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNC1 nc x2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* keeper, long channel so the C-element overrides it
XKF q  qk vdd vss gate_inv wn=0.15u wp=0.15u
XKB qk q  vdd vss gate_dly wn=0.15u wp=0.15u

.ends data_latch
