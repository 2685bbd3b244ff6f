.subckt div2 CSP CSN QP QN IB VCC VSS it=0.5m nt=1
* master transparent while CS is low, takes the inverted output (QN -> D+)
XM QN QP CSN CSP MP MN IB VCC VSS cml_latch it={it} nt={nt}
* slave transparent while CS is high
XS MP MN CSP CSN QP QN IB VCC VSS cml_latch it={it} nt={nt}
.ends div2
