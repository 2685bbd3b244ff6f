.subckt lim_amp INP INN OUTP OUTN IB VCC VSS
X1 INP INN MP MN IB VCC VSS ch_cell
X2 MP MN OUTP OUTN IB VCC VSS ch_cell
.ends lim_amp
