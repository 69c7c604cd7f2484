* ============================================================================
* gates.spice
* Static CMOS gates shared by the macro's blocks
* ============================================================================
* Junction areas follow a single-finger device with 0.34 um ends:
* as = ad = w*0.34u, ps = pd = 2*(w+0.34u).

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------
.subckt gate_inv a y vdd vss wn=0.3u wp=0.6u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends gate_inv

* ----------------------------------------------------------------------------
* Slow inverter for delay chains
* ----------------------------------------------------------------------------
* Long channels set the stage delay, so the chain tracks the word-line path
* over corners without large area.
.subckt gate_dly a y vdd vss wn=0.3u wp=0.6u lngate=0.5u lpgate=0.5u
XMP y a vdd vdd sg13_lv_pmos w={wp} l={lpgate} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN y a vss vss sg13_lv_nmos w={wn} l={lngate} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends gate_dly

* ----------------------------------------------------------------------------
* Two-input NAND
* ----------------------------------------------------------------------------
.subckt gate_nand2 a b y vdd vss wn=0.4u wp=0.6u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends gate_nand2

* ----------------------------------------------------------------------------
* Three-input NAND
* ----------------------------------------------------------------------------
.subckt gate_nand3 a b c y vdd vss wn=0.5u wp=0.6u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPC y c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA y a mid1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNC mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends gate_nand3

* ----------------------------------------------------------------------------
* Two-input NOR
* ----------------------------------------------------------------------------
.subckt gate_nor2 a b y vdd vss wn=0.3u wp=1.0u
XMPA mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB y b mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends gate_nor2

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------
.subckt gate_tg a y en enb vdd vss wn=0.3u wp=0.3u
XMP y enb a vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN y en a vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends gate_tg
