* div2: CML divide-by-two, a master-slave flip-flop of two cml_latch with inverted feedback.
* Ports (doc/blocks.md): CKP CKN QP QN IB VCC VSS. Q toggles just after each rising edge of CK;
* no reset (start phase is arbitrary; the tree's alignment does not depend on it).
* Parameters pass the latch size through (see cml_latch).
.subckt div2 CKP CKN QP QN IB VCC VSS it=0.5m nt=1 ief=0.25m
* master transparent while CK is low, takes the inverted output (QN -> D+)
XM QN QP CKN CKP MP MN IB VCC VSS cml_latch it={it} nt={nt} ief={ief}
* slave transparent while CK is high
XS MP MN CKP CKN QP QN IB VCC VSS cml_latch it={it} nt={nt} ief={ief}
.ends div2
