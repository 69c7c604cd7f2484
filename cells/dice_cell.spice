* ============================================================================
* dice_cell.spice
* Twelve-transistor DICE storage cell
* ============================================================================
* Each node is pulled up by a PMOS gated from the node before it and pulled
* down by an NMOS gated from the node after it (x1 x2 x3 x4 in a ring).
* A stored 1 is x1 x2 x3 x4 = 1010.

.subckt dice_cell wl bl1 blb1 bl2 blb2 vdd vss

* pull-ups, weak so that a write through the access devices wins
XMP1 x1 x4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 x2 x1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 x3 x2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP4 x4 x3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-downs, 1.5x the access device to keep a read's low nodes under Vt
XMN1 x1 x2 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN2 x2 x3 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN3 x3 x4 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN4 x4 x1 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* access, 2x the pull-up for writability at sf
XMA1 bl1  wl x1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA2 blb1 wl x2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA3 bl2  wl x3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA4 blb2 wl x4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends dice_cell
