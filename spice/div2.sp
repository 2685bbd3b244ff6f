* div2: CML divide-by-two, a master-slave flip-flop of two cml_latch with inverted feedback.
* Ports: CSP CSN QP QN IB VCC VSS. CS is the input clock at the clock followers' level (from the
* cml_ckfol of its clock net); Q is at CML logic level and drives the next net's cml_ckfol (and
* its own master). Q toggles just after each rising edge of CS; no reset (start phase is
* arbitrary; the tree's alignment does not depend on it).
* Parameters pass the latch size through (see cml_latch).
.subckt div2 CSP CSN QP QN IB VCC VSS it=0.5m nt=1
* master transparent while CS is low, takes the inverted output (QN -> D+)
XM QN QP CSN CSP MP MN IB VCC VSS cml_latch it={it} nt={nt}
* slave transparent while CS is high
XS MP MN CSP CSN QP QN IB VCC VSS cml_latch it={it} nt={nt}
.ends div2
