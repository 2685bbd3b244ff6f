.subckt demux12 DP DN CSP CSN Q0P Q0N Q1P Q1N IB VCC VSS it=0.5m nt=1
* earlier bit: sampled on CS falling, held, passed on CS rising
XF0 DP DN CSN CSP A0P A0N IB VCC VSS cml_dff it={it} nt={nt} np=1
XL0 A0P A0N CSP CSN Q0P Q0N IB VCC VSS cml_latch it={it} nt={nt} np=1
* later bit: sampled on CS rising
XF1 DP DN CSP CSN Q1P Q1N IB VCC VSS cml_dff it={it} nt={nt} np=1
.ends demux12
