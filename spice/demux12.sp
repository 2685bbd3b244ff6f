* demux12: CML 1:2 demultiplexer at half rate. D at bit rate 2f, CS at f.
* Ports: DP DN CSP CSN Q0P Q0N Q1P Q1N IB VCC VSS. D and Q at CML logic level; CS is the clock at
* the clock followers' level (from the cml_ckfol of its clock net).
* Q0 = the earlier bit of each pair: a flip-flop on the falling edge of CS (cml_dff with CS
*      swapped) followed by a latch transparent while CS is high (retimes it to the rising edge).
* Q1 = the later bit: a flip-flop on the rising edge of CS.
* Both outputs change together just after CS rises (one latch clock-to-Q after the edge).
* D is sampled by both CS edges, so CS's edges should sit mid-bit of D (the tree clocks each
* divider on the inverted edge of its input to get that).
* Parameters pass the latch size through (see cml_latch). Five latches.
.subckt demux12 DP DN CSP CSN Q0P Q0N Q1P Q1N IB VCC VSS it=0.5m nt=1
* earlier bit: sampled on CS falling, held, passed on CS rising
XF0 DP DN CSN CSP A0P A0N IB VCC VSS cml_dff it={it} nt={nt} np=1
XL0 A0P A0N CSP CSN Q0P Q0N IB VCC VSS cml_latch it={it} nt={nt} np=1
* later bit: sampled on CS rising
XF1 DP DN CSP CSN Q1P Q1N IB VCC VSS cml_dff it={it} nt={nt} np=1
.ends demux12
