* ============================================================================
* write_driver.spice
* Tri-state push-pull driver of one bit-line pair
* ============================================================================

.include gates.spice

.subckt write_driver d wen bl blb vdd vss

* ----------------------------------------------------------------------------
* Enable and data inversion
* ----------------------------------------------------------------------------
XIW wen wenb vdd vss gate_inv wn=0.3u wp=0.6u
XID d   db   vdd vss gate_inv wn=0.3u wp=0.6u

* ----------------------------------------------------------------------------
* Predrivers
* ----------------------------------------------------------------------------
* Each output device has its own gate, so the pull-up and pull-down of a line
* are never on together and both are off while wen is low.
XPU  d  wen  pu  vdd vss gate_nand2 wn=0.6u wp=0.8u
XPD  d  wenb pd  vdd vss gate_nor2  wn=0.4u wp=1.6u
XPUB db wen  pub vdd vss gate_nand2 wn=0.6u wp=0.8u
XPDB db wenb pdb vdd vss gate_nor2  wn=0.4u wp=1.6u

* ----------------------------------------------------------------------------
* Output devices
* ----------------------------------------------------------------------------
* pull-down, writes 25 fF and the cell at sf
XMNB  bl  pd  vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBB blb pdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-up, restores a line after a strike
XMPB  bl  pu  vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPBB blb pub vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends write_driver
