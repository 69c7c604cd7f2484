* ============================================================================
* precharge.spice
* Bit-line pair precharge and equaliser
* ============================================================================

.subckt precharge pre_n eq_n bl blb vdd

* restore a 25 fF line within 1 ns at slow
XMPB bl  pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPC blb pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* equaliser, settles a calibration read within 0.4 ns
XMEQ bl eq_n blb vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends precharge
