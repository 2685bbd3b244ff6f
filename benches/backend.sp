* backend: CML-to-CMOS shifters, cmos_div4 and cmos_deser4 of the receiver lane (design deck of
* the back end, not a sign-off bench). Runnable by hand from build/work/<name>/ with the corner
* header (the first .include; change typ to slow or fast), PDK=ihp-sg13g2 and the kit's .spiceinit:
*   ngspice -b ../../../benches/backend.sp
* It writes backend.txt (waveforms for a checker) and prints delays, duty cycle and supply currents.
*
* Stimulus: K1 = 1.25 GHz CML clock, first rising edge at 1.0 ns; DATA = PRBS7 (x^7+x^6+1,
* seed all ones), first 44 bits, bit i from K1's edge i + 50 ps; both 0.3 V single-ended at CM
* VCC - 0.15 V (params sw, cmo), 30 ps edges. IDLE high from 27.1 to 31.0 ns, with
* the bias stand-in's IB collapsing over 0.3 ns; the CML inputs keep toggling (worst case for F7).
* Bit pattern (bit 0 first): 00000010000011000010100011110010001011001110
.include ../../hdr/typ.spice
.include ../../../spice/lvl_shift.sp
.include ../../../spice/cmos_div4.sp
.include ../../../spice/cmos_deser4.sp
.param sw=0.3 cmo=0.15

* supplies: one source per instance to read its power
VCC1 VCCK 0 PWL(0 0 0.4n {vcc})
VCC2 VCCD 0 PWL(0 0 0.4n {vcc})
VDD1 VDDK 0 PWL(0 0 0.4n {vdd})
VDD2 VDDD 0 PWL(0 0 0.4n {vdd})
VDD3 VDDV 0 PWL(0 0 0.4n {vdd})
VDD4 VDDS 0 PWL(0 0 0.4n {vdd})
VDD5 VDDI 0 PWL(0 0 0.4n {vdd})

* ideal stand-in for bias: 0.5 mA into an npn13G2 diode (Nx=1) with a 400 ohm emitter resistor,
* buffered by a unity VCVS onto IB, which idle pulls to VSS (IBEN); all supplies ramp up over 0.4 ns
* from 0, then the current over 0.2 ns.
VCCB VCCB 0 PWL(0 0 0.4n {vcc})
IBS VCCB BD PWL(0 0 0.5n 0 0.7n 0.5m)
XQB BD BD BE 0 npn13G2 Nx=1
XRB BE 0 0 rppd w=1u l=1.4u
CBD BD 0 1p
VIBEN IBEN 0 PWL(0 1 27.10n 1 27.40n 0 31.00n 0 31.30n 1)
EIB IB 0 VOL='V(BD)*V(IBEN)'

* IDLE (1.2 V CMOS, high = idle)
VIDLE IDLE 0 PWL(0 0 27.10n 0 27.15n {vdd} 31.00n {vdd} 31.05n 0)

* CML sources, referred to VCC as CML levels are
VKP KP VCCB PULSE({-cmo-sw/2} {-cmo+sw/2} 1000p 30p 30p 370p 800p)
VKN KN VCCB PULSE({-cmo+sw/2} {-cmo-sw/2} 1000p 30p 30p 370p 800p)
VDP DP VCCB PWL(0p {-cmo-sw/2} 5850p {-cmo-sw/2} 5880p {-cmo+sw/2} 6650p {-cmo+sw/2} 6680p {-cmo-sw/2} 10650p {-cmo-sw/2} 10680p {-cmo+sw/2} 12250p {-cmo+sw/2} 12280p {-cmo-sw/2} 15450p {-cmo-sw/2} 15480p {-cmo+sw/2} 16250p {-cmo+sw/2} 16280p {-cmo-sw/2} 17050p {-cmo-sw/2} 17080p {-cmo+sw/2} 17850p {-cmo+sw/2} 17880p {-cmo-sw/2} 20250p {-cmo-sw/2} 20280p {-cmo+sw/2} 23450p {-cmo+sw/2} 23480p {-cmo-sw/2} 25050p {-cmo-sw/2} 25080p {-cmo+sw/2} 25850p {-cmo+sw/2} 25880p {-cmo-sw/2} 28250p {-cmo-sw/2} 28280p {-cmo+sw/2} 29050p {-cmo+sw/2} 29080p {-cmo-sw/2} 29850p {-cmo-sw/2} 29880p {-cmo+sw/2} 31450p {-cmo+sw/2} 31480p {-cmo-sw/2} 33050p {-cmo-sw/2} 33080p {-cmo+sw/2} 35450p {-cmo+sw/2} 35480p {-cmo-sw/2})
VDN DN VCCB PWL(0p {-cmo+sw/2} 5850p {-cmo+sw/2} 5880p {-cmo-sw/2} 6650p {-cmo-sw/2} 6680p {-cmo+sw/2} 10650p {-cmo+sw/2} 10680p {-cmo-sw/2} 12250p {-cmo-sw/2} 12280p {-cmo+sw/2} 15450p {-cmo+sw/2} 15480p {-cmo-sw/2} 16250p {-cmo-sw/2} 16280p {-cmo+sw/2} 17050p {-cmo+sw/2} 17080p {-cmo-sw/2} 17850p {-cmo-sw/2} 17880p {-cmo+sw/2} 20250p {-cmo+sw/2} 20280p {-cmo-sw/2} 23450p {-cmo-sw/2} 23480p {-cmo+sw/2} 25050p {-cmo+sw/2} 25080p {-cmo-sw/2} 25850p {-cmo-sw/2} 25880p {-cmo+sw/2} 28250p {-cmo+sw/2} 28280p {-cmo-sw/2} 29050p {-cmo-sw/2} 29080p {-cmo+sw/2} 29850p {-cmo+sw/2} 29880p {-cmo-sw/2} 31450p {-cmo-sw/2} 31480p {-cmo+sw/2} 33050p {-cmo+sw/2} 33080p {-cmo-sw/2} 35450p {-cmo-sw/2} 35480p {-cmo+sw/2})

* the lane's back end: K1 shifter drives div4, this deser4 and eight more (CX1); CKW drives this
* deser4, eight more and CLKW (CX2, 100 fF in all); Q loads 10 fF each
XLSK KP KN CK IB IDLE VCCK VDDK 0 lvl_shift
XLSD DP DN DIN IB IDLE VCCD VDDD 0 lvl_shift
XDIV CK CKW VDDV 0 cmos_div4
XDES DIN CK Q0 Q1 Q2 Q3 CKW VDDS 0 cmos_deser4
CX1 CK 0 20f
CX2 CKW 0 95f
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
CDIN DIN 0 2f

.tran 2p 36n
.options maxstep=2p
.control
set num_threads=1
run
* shifter: edges, duty cycle of the clock shifter, delay (INP crossing to OUT at VDD/2), power
let vh=vecmax(v(VDDK))/2
let v20=vecmax(v(VDDK))*0.2
let v80=vecmax(v(VDDK))*0.8
meas tran ck_rise5 WHEN v(CK)=$&vh RISE=5
meas tran ck_fall5 WHEN v(CK)=$&vh FALL=1 TD=ck_rise5
meas tran ck_rise6 WHEN v(CK)=$&vh RISE=1 TD=ck_fall5
let ck_duty=(ck_fall5-ck_rise5)/(ck_rise6-ck_rise5)
print ck_duty
meas tran ck_tr TRIG v(CK) VAL=$&v20 RISE=5 TARG v(CK) VAL=$&v80 RISE=5
meas tran ck_tf TRIG v(CK) VAL=$&v80 FALL=5 TARG v(CK) VAL=$&v20 FALL=5
meas tran ckw_tr TRIG v(CKW) VAL=$&v20 RISE=2 TARG v(CKW) VAL=$&v80 RISE=2
meas tran ckw_tf TRIG v(CKW) VAL=$&v80 FALL=2 TARG v(CKW) VAL=$&v20 FALL=2
meas tran icc_k AVG i(VCC1) FROM=8n TO=24n
meas tran icc_d AVG i(VCC2) FROM=8n TO=24n
meas tran idd_k AVG i(VDD1) FROM=8n TO=24n
meas tran idd_d AVG i(VDD2) FROM=8n TO=24n
meas tran idd_div AVG i(VDD3) FROM=8n TO=24n
meas tran idd_des AVG i(VDD4) FROM=8n TO=24n
meas tran icc_k_idle AVG i(VCC1) FROM=28.10n TO=30.80n
meas tran idd_k_idle AVG i(VDD1) FROM=28.10n TO=30.80n
meas tran ck_idle_max MAX v(CK) FROM=27.40n TO=31.00n
meas tran din_idle_max MAX v(DIN) FROM=27.40n TO=31.00n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata backend.txt v(KP) v(KN) v(DP) v(DN) v(CK) v(DIN) v(CKW) v(Q0) v(Q1) v(Q2) v(Q3) v(IDLE) v(XDES.WN) v(XDES.H0Q) v(XDES.H1Q) v(XDES.H2Q) v(XDES.H3Q)
.endc
.end
