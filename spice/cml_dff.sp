.subckt cml_dff DP DN CSP CSN QP QN IB VCC VSS it=1m nt=2 np=1
XM DP DN CSN CSP MP MN IB VCC VSS cml_latch it={it} nt={nt} np={np}
XS MP MN CSP CSN QP QN IB VCC VSS cml_latch it={it} nt={nt} np={np}
.ends cml_dff
