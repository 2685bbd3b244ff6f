.subckt rx_front INP INN CTP CTN SUMP SUMN OUTP OUTN EPP EPN IREF CTLE_CODE0 CTLE_CODE1 CTLE_CODE2
+ TAP_CODE0 TAP_CODE1 TAP_CODE2 TAP_CODE3 TAP_CODE4 TAP_CODE5 LAT_CODE0 LAT_CODE1 LAT_CODE2 LAT_CODE3
+ LAT_CODE4 LAT_CODE5 ERR_CODE0 ERR_CODE1 ERR_CODE2 ERR_CODE3 ERR_CODE4 ERR_CODE5 OFS_CODE0
+ OFS_CODE1 OFS_CODE2 OFS_CODE3 OFS_CODE4 OFS_CODE5 OFS_CODE6 IDLE IBD VCC VDD VSS
* ---- termination and bias
Xterm INP INN VCM VCC VSS term
Xbias IREF IBC IBL IBD IRTAP IRLAT IRERR IROFS IDLE VCC VDD VSS bias
* ---- CTLE: two stages on the CTLE line of bias
Xctle INP INN CTP CTN CTLE_CODE0 CTLE_CODE1 CTLE_CODE2 IBC VCC VDD VSS ctle
Cw_ctp CTP VSS 15f ; EST-WIRE CTLE to gm_summer
Cw_ctn CTN VSS 15f ; EST-WIRE
* ---- DACs (unit = LSB in uA)
* tap: 24 uA a step, 1.5 mA full scale (F11)
Xtapdac TAP_CODE0 TAP_CODE1 TAP_CODE2 TAP_CODE3 TAP_CODE4 TAP_CODE5 IRTAP ITAPP ITAPN IDLE VDD VSS idac unit=24
* offset trim: 7 bits, 16 uA a unit, sign-magnitude (idac7): IOUTP - IOUTN = (2c - 127) x 16 uA, so
* 32 uA a code into gm_summer's 60 ohm loads, ~1.76 mV a step at SUM and about +-110 mV from
* balance (between codes 63 and 64; raising the code lowers SUM). Only the difference is drawn out
* of SUM (|2c - 127| x 16 uA), so SUM's common mode does not carry the 2 mA that a 127-unit steering
* DAC would. The 6-bit trim (+-54 mV) was 3.4 sigma at CTLE code 0 (sigma 15.8 mV; L3, design notes)
Xofsdac OFS_CODE0 OFS_CODE1 OFS_CODE2 OFS_CODE3 OFS_CODE4 OFS_CODE5 OFS_CODE6 IROFS IOFSP IOFSN IDLE VDD VSS idac7 unit=16
* error threshold: 16 uA a step, 1.008 mA full scale, which is also err_preamp's first-stage current
* (threshold = ITHP x RE / 2: ~4.9 mV a step, ~311 mV full scale at typ, L2; the err_preamp leaf gives the corners)
Xerrdac ERR_CODE0 ERR_CODE1 ERR_CODE2 ERR_CODE3 ERR_CODE4 ERR_CODE5 IRERR ITHP ITHN IDLE VDD VSS idac unit=16
* loop latency: LAT_CODE to the latency leaf's nine tap currents
Xlatdac LAT_CODE0 LAT_CODE1 LAT_CODE2 LAT_CODE3 LAT_CODE4 LAT_CODE5 IRLAT ITAPS0 ITAPS1 ITAPS2 ITAPS3 ITAPS4 ITAPS5 ITAPS6 ITAPS7 ITAPS8 IDLE VDD VSS lat_dac
* ---- first-tap loop: gm_summer, lim_amp, latency (the block to be drawn)
Xloop CTP CTN SUMP SUMN OUTP OUTN ITAPP ITAPN IOFSP IOFSN ITAPS0 ITAPS1 ITAPS2 ITAPS3 ITAPS4 ITAPS5 ITAPS6 ITAPS7 ITAPS8 IBL VCC VSS dfe_loop
* ---- error comparator preamp at SUM level
Xerr SUMP SUMN EPP EPN ITHP ITHN IBL VCC VSS err_preamp
Cw_sump_err SUMP VSS 10f ; EST-WIRE SUM to err_preamp
Cw_sumn_err SUMN VSS 10f ; EST-WIRE
.ends rx_front
