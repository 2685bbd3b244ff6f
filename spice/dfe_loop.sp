.subckt dfe_loop INP INN SUMP SUMN OUTP OUTN ITAPP ITAPN IOFSP IOFSN ITAPS0 ITAPS1 ITAPS2 ITAPS3 ITAPS4 ITAPS5 ITAPS6 ITAPS7 ITAPS8 IB VCC VSS
XSUM INP INN FBP FBN SUMP SUMN ITAPP ITAPN IOFSP IOFSN IB VCC VSS gm_summer
XLIM SUMP SUMN OUTP OUTN IB VCC VSS lim_amp
XLAT OUTP OUTN FBP FBN ITAPS0 ITAPS1 ITAPS2 ITAPS3 ITAPS4 ITAPS5 ITAPS6 ITAPS7 ITAPS8 IB VCC VSS latency
CwSUMP SUMP VSS 15f ; EST-WIRE: summer to lim_amp and err_preamp, ~60 um
CwSUMN SUMN VSS 15f ; EST-WIRE
CwOUTP OUTP VSS 20f ; EST-WIRE: lim_amp to latency and to FF_D, ~80 um
CwOUTN OUTN VSS 20f ; EST-WIRE
CwFBP FBP VSS 20f ; EST-WIRE: latency output back to the summer, ~80 um
CwFBN FBN VSS 20f ; EST-WIRE
.ends dfe_loop
