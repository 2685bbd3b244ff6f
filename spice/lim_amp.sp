* lim_amp: the loop's limiting amplifier, two Cherry-Hooper cells (parent, leaves only).
* Decides without a clock; OUT at CML logic level; non-inverting.
.subckt lim_amp INP INN OUTP OUTN IB VCC VSS
X1 INP INN MP MN IB VCC VSS ch_cell
X2 MP MN OUTP OUTN IB VCC VSS ch_cell
.ends lim_amp
