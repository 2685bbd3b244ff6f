* cml_dff: master-slave CML flip-flop from two cml_latch; takes D on the rising edge of CS.
* Ports: DP DN CSP CSN QP QN IB VCC VSS. D and Q at CML logic level; CS is the clock at the
* clock followers' level (CML logic level one Vbe down, from the cml_ckfol of its clock net).
* Master is transparent while CS is low (its clock pins swapped), slave while CS is high, so Q
* changes just after CS rises. Parameters pass the latch size through (see cml_latch).
.subckt cml_dff DP DN CSP CSN QP QN IB VCC VSS it=1m nt=2 np=1
XM DP DN CSN CSP MP MN IB VCC VSS cml_latch it={it} nt={nt} np={np}
XS MP MN CSP CSN QP QN IB VCC VSS cml_latch it={it} nt={nt} np={np}
.ends cml_dff
