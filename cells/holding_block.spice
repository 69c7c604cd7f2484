* ============================================================================
* holding_block.spice
* Copy-disagreement alarm and write-pulse stretcher
* ============================================================================

.include gates.spice

* ----------------------------------------------------------------------------
* Disagreement detector of two lines
* ----------------------------------------------------------------------------
* y = a xor b, built as (a and not b) or (b and not a). The inverters switch
* low and the NAND inputs switch high, so two lines falling together from
* the precharge level must be skewed by most of their fall time before y
* moves. A line driven to the wrong rail passes at once.
.subckt holding_block_xor a b y vdd vss
XIA a  an vdd vss gate_inv   wn=0.6u wp=0.3u
XIB b  bn vdd vss gate_inv   wn=0.6u wp=0.3u
XTA a  bn ta  vdd vss gate_nand2 wn=0.3u wp=0.8u
XTB b  an tb  vdd vss gate_nand2 wn=0.3u wp=0.8u
XY  ta tb y   vdd vss gate_nand2 wn=0.4u wp=0.6u
.ends holding_block_xor

.subckt holding_block bl10 bl11 bl12 bl13 bl14 bl15 bl16 bl17
+ blb10 blb11 blb12 blb13 blb14 blb15 blb16 blb17
+ bl20 bl21 bl22 bl23 bl24 bl25 bl26 bl27
+ blb20 blb21 blb22 blb23 blb24 blb25 blb26 blb27
+ awin clk rst_n alarm hold vdd vss

* ----------------------------------------------------------------------------
* Copy comparison
* ----------------------------------------------------------------------------
XXT0 bl10  bl20  xt0 vdd vss holding_block_xor
XXC0 blb10 blb20 xc0 vdd vss holding_block_xor
XXT1 bl11  bl21  xt1 vdd vss holding_block_xor
XXC1 blb11 blb21 xc1 vdd vss holding_block_xor
XXT2 bl12  bl22  xt2 vdd vss holding_block_xor
XXC2 blb12 blb22 xc2 vdd vss holding_block_xor
XXT3 bl13  bl23  xt3 vdd vss holding_block_xor
XXC3 blb13 blb23 xc3 vdd vss holding_block_xor
XXT4 bl14  bl24  xt4 vdd vss holding_block_xor
XXC4 blb14 blb24 xc4 vdd vss holding_block_xor
XXT5 bl15  bl25  xt5 vdd vss holding_block_xor
XXC5 blb15 blb25 xc5 vdd vss holding_block_xor
XXT6 bl16  bl26  xt6 vdd vss holding_block_xor
XXC6 blb16 blb26 xc6 vdd vss holding_block_xor
XXT7 bl17  bl27  xt7 vdd vss holding_block_xor
XXC7 blb17 blb27 xc7 vdd vss holding_block_xor

* OR of the sixteen, alternating NOR and NAND
XO10 xt0 xc0 o10 vdd vss gate_nor2
XO11 xt1 xc1 o11 vdd vss gate_nor2
XO12 xt2 xc2 o12 vdd vss gate_nor2
XO13 xt3 xc3 o13 vdd vss gate_nor2
XO14 xt4 xc4 o14 vdd vss gate_nor2
XO15 xt5 xc5 o15 vdd vss gate_nor2
XO16 xt6 xc6 o16 vdd vss gate_nor2
XO17 xt7 xc7 o17 vdd vss gate_nor2
XO20 o10 o11 o20 vdd vss gate_nand2
XO21 o12 o13 o21 vdd vss gate_nand2
XO22 o14 o15 o22 vdd vss gate_nand2
XO23 o16 o17 o23 vdd vss gate_nand2
XO30 o20 o21 o30 vdd vss gate_nor2
XO31 o22 o23 o31 vdd vss gate_nor2
XO40 o30 o31 differ vdd vss gate_nand2

* gated by the alarm window
XGA differ awin alarmn vdd vss gate_nand2
XGB alarmn alarmi vdd vss gate_inv

* ----------------------------------------------------------------------------
* Delay chain
* ----------------------------------------------------------------------------
* Seven slow stages and an inverter, as the word-line pulse chain, so the
* delay is Twl at every corner.
XD1 alarmi d1 vdd vss gate_dly
XD2 d1     d2 vdd vss gate_dly
XD3 d2     d3 vdd vss gate_dly
XD4 d3     d4 vdd vss gate_dly
XD5 d4     d5 vdd vss gate_dly
XD6 d5     d6 vdd vss gate_dly
XD7 d6     d7 vdd vss gate_dly
XD8 d7     delayed  vdd vss gate_inv
XD9 delayed delayedn vdd vss gate_inv

* ----------------------------------------------------------------------------
* OR-AND latch and hold
* ----------------------------------------------------------------------------
* Both are held clear while clk is low and in reset.
XEN1 clk rst_n enablen vdd vss gate_nand2
XEN2 enablen enable vdd vss gate_inv

* latch = (alarm or latch) and not delayed
XL1 alarmn latchn seton vdd vss gate_nand2
XL2 seton delayedn enable latchn vdd vss gate_nand3

* hold = alarm or delayed or latch
XH1 alarmn delayedn latchn any vdd vss gate_nand3
XH2 any enable holdn vdd vss gate_nand2
XH3 holdn hold vdd vss gate_inv wn=0.6u wp=1.2u

* ----------------------------------------------------------------------------
* Alarm pin
* ----------------------------------------------------------------------------
* An alarm inside the window is caught in a set latch and registered at the
* next rising edge, so the core sees it for one whole cycle. The set latch
* is cleared by a pulse two to three slow stages after that edge, past the
* register's hold time and before the alarm window can open again.

* clear pulse
XK1 clk k1 vdd vss gate_dly
XK2 k1  k2 vdd vss gate_dly
XK3 k2  k3 vdd vss gate_dly
XK4 k2 k3 clearn vdd vss gate_nand2
XK5 clearn rst_n clear vdd vss gate_nand2

* set latch
XS1 clear  caughtn caught  vdd vss gate_nor2
XS2 alarmi caught  caughtn vdd vss gate_nor2

* edge-triggered register with clear, six NAND gates
XF1 f4 f2 f1              vdd vss gate_nand2
XF2 f1 clk rst_n f2       vdd vss gate_nand3
XF3 f2 clk f4 f3          vdd vss gate_nand3
XF4 f3 caught rst_n f4    vdd vss gate_nand3
XF5 f2 registeredn registered   vdd vss gate_nand2
XF6 f3 registered rst_n registeredn vdd vss gate_nand3
XF7 registeredn alarm vdd vss gate_inv wn=0.6u wp=1.2u

.ends holding_block
