* cml_dff: master-slave CML flip-flop from two cml_latch; takes D on the rising edge of CK.
* Ports (doc/blocks.md): DP DN CKP CKN QP QN IB VCC VSS. CML logic levels throughout.
* Master is transparent while CK is low (its clock pins swapped), slave while CK is high, so Q
* changes just after CK rises. Parameters pass the latch size through (see cml_latch).
.subckt cml_dff DP DN CKP CKN QP QN IB VCC VSS it=1m nt=2 ief=0.3m
XM DP DN CKN CKP MP MN IB VCC VSS cml_latch it={it} nt={nt} ief={ief}
XS MP MN CKP CKN QP QN IB VCC VSS cml_latch it={it} nt={nt} ief={ief}
.ends cml_dff
