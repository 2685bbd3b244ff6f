* demux12: CML 1:2 demultiplexer at half rate. D at bit rate 2f, CK at f.
* Ports (doc/blocks.md): DP DN CKP CKN Q0P Q0N Q1P Q1N IB VCC VSS. CML logic levels throughout.
* Q0 = the earlier bit of each pair: a flip-flop on the falling edge of CK (cml_dff with CK
*      swapped) followed by a latch transparent while CK is high (retimes it to the rising edge).
* Q1 = the later bit: a flip-flop on the rising edge of CK.
* Both outputs change together just after CK rises (one latch clock-to-Q after the edge).
* D is sampled by both CK edges, so CK's edges should sit mid-bit of D (the tree clocks each
* divider on the inverted edge of its input to get that).
* Parameters pass the latch size through (see cml_latch). Five latches.
.subckt demux12 DP DN CKP CKN Q0P Q0N Q1P Q1N IB VCC VSS it=0.5m nt=1 ief=0.25m
* earlier bit: sampled on CK falling, held, passed on CK rising
XF0 DP DN CKN CKP A0P A0N IB VCC VSS cml_dff it={it} nt={nt} ief={ief}
XL0 A0P A0N CKP CKN Q0P Q0N IB VCC VSS cml_latch it={it} nt={nt} ief={ief}
* later bit: sampled on CK rising
XF1 DP DN CKP CKN Q1P Q1N IB VCC VSS cml_dff it={it} nt={nt} ief={ief}
.ends demux12
