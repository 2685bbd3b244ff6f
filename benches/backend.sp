* backend: the lane's back end: CML-to-CMOS level shifters, cmos_div4 and cmos_deser4 (the back
* end's design deck, hand-run; not a sign-off bench).
* Run it from a run folder that holds the corner header as header.spice (typ, slow, fast or a
* crossed corner) and the kit's .spiceinit with the repository root added to its sourcepath
* (setcs sourcepath = ( $sourcepath 'REPOSITORY ROOT' )), with PDK=ihp-sg13g2:
*   ngspice -b REPOSITORY_ROOT/benches/backend.sp
* One ngspice, one thread. It prints the figures below and writes backend.txt (waveforms).
*
* What it builds, as rx_lane does: the 1.25 GHz clock's shifter (CML pair swapped, wn = 1u) drives
* cmos_div4; one data shifter (pair swapped, wn = 0.2u) drives the cmos_deser4 under test; the
* other eight deserialisers' gates on the clock lines and phases are capacitors (CL*, from their
* gate areas; .param realload=1 puts eight real deserialisers there instead, fed by an ideal copy
* of the pattern, to check them), and each line carries rx_lane's 20 fF of wire.
* Loads: Q 10 fF each (the logic's input), CKW 100 fF (the lane's CLKW pin, wire and the logic).
* Stimulus (fixtures, ideal, as the lane's CML tree would drive them): K1 = 1.25 GHz CML clock, first
* rising edge at 1.0 ns; DATA = PRBS7 (x^7+x^6+1: b[n] = b[n-6] xor b[n-7]), 170 bits, bit i from
* K1's edge i + 15 ps + dly (the tree's lines change ~15 ps after K1 rises); both 0.3 V single-ended
* at CM VCC - 0.15 V (params sw, cmo), 30 ps edges. Supplies ramp from zero in 200 ps, no DC point
* (uic), as the lane deck starts. IDLE high from 112 to 116 ns (100 ps edges), with the bias
* stand-in's IB collapsing over 0.3 ns; the CML inputs keep toggling (worst case for F7).
* Bit pattern (bit 0 first): 00000010000011000010100011110010001011001110101001111101000011100010
*                           01001101101011011110110001101001011101110011001010101111111000000100
*                           0001100001010001111001000101100111
*
* Part 1 (the main run, dly = 0): power-up, D checked bit by bit over >= 127 bits before idle and
* after wake (the PRBS7 recurrence on the words read at CKW's rising edges: alignment-free, so it
* also checks the word order; the first words after wake are the logic's to re-lock), Q's delay
* after CKW falls (every word), CKW's and CK1G25's duty, shifter delays, power of each block, levels
* of D and CKW in idle, the largest and smallest voltage of every sg13_lv node, and for every
* sg13_lv device the largest difference between any two of its terminals, bulk included, at any
* time.
* Part 2 (margin of the data's phase against CK1G25): DATA shifted late and early (dly) until a bit
* read differs from the dly = 0 run's; bisection to 10 ps each side, 32 ns runs (4 ps step).
.include header.spice
.include spice/lvl_shift.sp
.include spice/cmos_div4.sp
.include spice/cmos_deser4.sp
.param sw=0.3 cmo=0.15 dly=0 realload=0

* supplies from zero in 200 ps, one source per block to read its power
VCC1 VCCK 0 PWL(0 0 0.2n {vcc})
VCC2 VCCD 0 PWL(0 0 0.2n {vcc})
VDD1 VDDK 0 PWL(0 0 0.2n {vdd})
VDD2 VDDD 0 PWL(0 0 0.2n {vdd})
VDD3 VDDV 0 PWL(0 0 0.2n {vdd})
VDD4 VDDS 0 PWL(0 0 0.2n {vdd})

* ideal stand-in for bias (fixture): 0.5 mA into an npn13G2 diode (Nx=1) with a 400 ohm emitter
* resistor, buffered by a unity VCVS onto IB, which idle pulls to VSS (IBEN)
VCCB VCCB 0 PWL(0 0 0.2n {vcc})
IBS VCCB BD PWL(0 0 0.3n 0 0.5n 0.5m)
XQB BD BD BE 0 npn13G2 Nx=1
XRB BE 0 0 rppd w=1u l=1.4u
CBD BD 0 1p
VIBEN IBEN 0 PWL(0 1 112.00n 1 112.30n 0 116.00n 0 116.30n 1)
EIB IB 0 VOL='V(BD)*V(IBEN)'

* IDLE (1.2 V CMOS, high = idle)
VIDLE IDLE 0 PWL(0 0 112.00n 0 112.10n {vdd} 116.00n {vdd} 116.10n 0)

* CML sources, referred to VCC as CML levels are
VKP KP VCCB PULSE({-cmo-sw/2} {-cmo+sw/2} 1000p 30p 30p 370p 800p)
VKN KN VCCB PULSE({-cmo+sw/2} {-cmo-sw/2} 1000p 30p 30p 370p 800p)
VDP DP VCCB PWL(0p {-cmo-sw/2}
+ 5815p {-cmo-sw/2} 5845p {-cmo+sw/2} 6615p {-cmo+sw/2} 6645p {-cmo-sw/2}
+ 10615p {-cmo-sw/2} 10645p {-cmo+sw/2} 12215p {-cmo+sw/2} 12245p {-cmo-sw/2}
+ 15415p {-cmo-sw/2} 15445p {-cmo+sw/2} 16215p {-cmo+sw/2} 16245p {-cmo-sw/2}
+ 17015p {-cmo-sw/2} 17045p {-cmo+sw/2} 17815p {-cmo+sw/2} 17845p {-cmo-sw/2}
+ 20215p {-cmo-sw/2} 20245p {-cmo+sw/2} 23415p {-cmo+sw/2} 23445p {-cmo-sw/2}
+ 25015p {-cmo-sw/2} 25045p {-cmo+sw/2} 25815p {-cmo+sw/2} 25845p {-cmo-sw/2}
+ 28215p {-cmo-sw/2} 28245p {-cmo+sw/2} 29015p {-cmo+sw/2} 29045p {-cmo-sw/2}
+ 29815p {-cmo-sw/2} 29845p {-cmo+sw/2} 31415p {-cmo+sw/2} 31445p {-cmo-sw/2}
+ 33015p {-cmo-sw/2} 33045p {-cmo+sw/2} 35415p {-cmo+sw/2} 35445p {-cmo-sw/2}
+ 36215p {-cmo-sw/2} 36245p {-cmo+sw/2} 37015p {-cmo+sw/2} 37045p {-cmo-sw/2}
+ 37815p {-cmo-sw/2} 37845p {-cmo+sw/2} 38615p {-cmo+sw/2} 38645p {-cmo-sw/2}
+ 40215p {-cmo-sw/2} 40245p {-cmo+sw/2} 44215p {-cmo+sw/2} 44245p {-cmo-sw/2}
+ 45015p {-cmo-sw/2} 45045p {-cmo+sw/2} 45815p {-cmo+sw/2} 45845p {-cmo-sw/2}
+ 49015p {-cmo-sw/2} 49045p {-cmo+sw/2} 51415p {-cmo+sw/2} 51445p {-cmo-sw/2}
+ 53815p {-cmo-sw/2} 53845p {-cmo+sw/2} 54615p {-cmo+sw/2} 54645p {-cmo-sw/2}
+ 56215p {-cmo-sw/2} 56245p {-cmo+sw/2} 57015p {-cmo+sw/2} 57045p {-cmo-sw/2}
+ 58615p {-cmo-sw/2} 58645p {-cmo+sw/2} 60215p {-cmo+sw/2} 60245p {-cmo-sw/2}
+ 61015p {-cmo-sw/2} 61045p {-cmo+sw/2} 62615p {-cmo+sw/2} 62645p {-cmo-sw/2}
+ 63415p {-cmo-sw/2} 63445p {-cmo+sw/2} 64215p {-cmo+sw/2} 64245p {-cmo-sw/2}
+ 65015p {-cmo-sw/2} 65045p {-cmo+sw/2} 66615p {-cmo+sw/2} 66645p {-cmo-sw/2}
+ 67415p {-cmo-sw/2} 67445p {-cmo+sw/2} 70615p {-cmo+sw/2} 70645p {-cmo-sw/2}
+ 71415p {-cmo-sw/2} 71445p {-cmo+sw/2} 73015p {-cmo+sw/2} 73045p {-cmo-sw/2}
+ 75415p {-cmo-sw/2} 75445p {-cmo+sw/2} 77015p {-cmo+sw/2} 77045p {-cmo-sw/2}
+ 77815p {-cmo-sw/2} 77845p {-cmo+sw/2} 78615p {-cmo+sw/2} 78645p {-cmo-sw/2}
+ 80215p {-cmo-sw/2} 80245p {-cmo+sw/2} 81015p {-cmo+sw/2} 81045p {-cmo-sw/2}
+ 81815p {-cmo-sw/2} 81845p {-cmo+sw/2} 84215p {-cmo+sw/2} 84245p {-cmo-sw/2}
+ 85015p {-cmo-sw/2} 85045p {-cmo+sw/2} 87415p {-cmo+sw/2} 87445p {-cmo-sw/2}
+ 89015p {-cmo-sw/2} 89045p {-cmo+sw/2} 90615p {-cmo+sw/2} 90645p {-cmo-sw/2}
+ 92215p {-cmo-sw/2} 92245p {-cmo+sw/2} 93015p {-cmo+sw/2} 93045p {-cmo-sw/2}
+ 93815p {-cmo-sw/2} 93845p {-cmo+sw/2} 94615p {-cmo+sw/2} 94645p {-cmo-sw/2}
+ 95415p {-cmo-sw/2} 95445p {-cmo+sw/2} 96215p {-cmo+sw/2} 96245p {-cmo-sw/2}
+ 97015p {-cmo-sw/2} 97045p {-cmo+sw/2} 102615p {-cmo+sw/2} 102645p {-cmo-sw/2}
+ 107415p {-cmo-sw/2} 107445p {-cmo+sw/2} 108215p {-cmo+sw/2} 108245p {-cmo-sw/2}
+ 112215p {-cmo-sw/2} 112245p {-cmo+sw/2} 113815p {-cmo+sw/2} 113845p {-cmo-sw/2}
+ 117015p {-cmo-sw/2} 117045p {-cmo+sw/2} 117815p {-cmo+sw/2} 117845p {-cmo-sw/2}
+ 118615p {-cmo-sw/2} 118645p {-cmo+sw/2} 119415p {-cmo+sw/2} 119445p {-cmo-sw/2}
+ 121815p {-cmo-sw/2} 121845p {-cmo+sw/2} 125015p {-cmo+sw/2} 125045p {-cmo-sw/2}
+ 126615p {-cmo-sw/2} 126645p {-cmo+sw/2} 127415p {-cmo+sw/2} 127445p {-cmo-sw/2}
+ 129815p {-cmo-sw/2} 129845p {-cmo+sw/2} 130615p {-cmo+sw/2} 130645p {-cmo-sw/2}
+ 131415p {-cmo-sw/2} 131445p {-cmo+sw/2} 133015p {-cmo+sw/2} 133045p {-cmo-sw/2}
+ 134615p {-cmo-sw/2} 134645p {-cmo+sw/2}) TD={dly}
EDN DN VCCB VOL='-2*cmo-(V(DP)-V(VCCB))'

* the back end as rx_lane builds it (both shifters' CML pairs swapped)
XLSK KN KP CK IB IDLE VCCK VDDK 0 lvl_shift wn=1u
XLSD DN DP DINB IB IDLE VCCD VDDD 0 lvl_shift wn=0.2u
XDIV CK IDLE CKW SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B VDDV 0 cmos_div4
XDES DINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B Q0 Q1 Q2 Q3 VDDS 0 cmos_deser4
* wire of rx_lane (EST-WIRE there)
CWCK CK 0 5f
CWSCKP SCKP 0 20f
CWSCKN SCKN 0 20f
CWIDLEB IDLEB 0 20f
CWPH0 PH0 0 20f
CWPH0B PH0B 0 20f
CWPH1 PH1 0 20f
CWPH1B PH1B 0 20f
CWPH2 PH2 0 20f
CWPH2B PH2B 0 20f
CWPH3 PH3 0 20f
CWPH3B PH3B 0 20f
.if (realload == 1)
* the other eight deserialisers, fed by an ideal CMOS copy of the pattern's complement (fixture)
ECD CDINB 0 VOL='{vdd}*(V(DP)-V(DN) > 0 ? 0 : 1)'
XD1 CDINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B R1Q0 R1Q1 R1Q2 R1Q3 VDDS 0 cmos_deser4
XD2 CDINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B R2Q0 R2Q1 R2Q2 R2Q3 VDDS 0 cmos_deser4
XD3 CDINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B R3Q0 R3Q1 R3Q2 R3Q3 VDDS 0 cmos_deser4
XD4 CDINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B R4Q0 R4Q1 R4Q2 R4Q3 VDDS 0 cmos_deser4
XD5 CDINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B R5Q0 R5Q1 R5Q2 R5Q3 VDDS 0 cmos_deser4
XD6 CDINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B R6Q0 R6Q1 R6Q2 R6Q3 VDDS 0 cmos_deser4
XD7 CDINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B R7Q0 R7Q1 R7Q2 R7Q3 VDDS 0 cmos_deser4
XD8 CDINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B R8Q0 R8Q1 R8Q2 R8Q3 VDDS 0 cmos_deser4
.else
* the other eight deserialisers' gates on the lines (gate areas at ~1.5 fF/um)
CLSCKP SCKP 0 5.4f
CLSCKN SCKN 0 4.8f
CLIDLEB IDLEB 0 2.4f
CL0 PH0 0 1.8f
CL0B PH0B 0 2.4f
CL1 PH1 0 1.8f
CL1B PH1B 0 2.4f
CL2 PH2 0 1.8f
CL2B PH2B 0 2.4f
CL3 PH3 0 11f
CL3B PH3B 0 11.4f
.endif
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
CKWL CKW 0 100f
VSS0 VSS0 0 0 ; the ground as a vector for the stress check

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save all
tran 1p 138n 0 2p uic
let vh = 0.5*vecmax(v(vdds))
let vddmax = vecmax(v(vdds))
echo "vdd = $&vddmax"
* ---------- words before idle: Q0..Q3 at each CKW rising edge from 6 to 111 ns
let rx = vector(1000)*0
let nb = 0
let t = 6n
let go = 1
while go gt 0
  let tw = -1
  meas tran tw when v(ckw)=vh rise=1 from=$&t
  if tw lt t
    let go = 0
  else
    if tw gt 111n
      let go = 0
    else
      foreach q q0 q1 q2 q3
        meas tran qv find v($q) at=$&tw
        let rx[nb] = qv gt vh
        let nb = nb + 1
      end
      let t = tw + 1n
    end
  end
end
let k = 7
let nerr = 0
let nones = 0
while k lt nb
  let nerr = nerr + abs(rx[k] - abs(rx[k-6] - rx[k-7]))
  let nones = nones + rx[k]
  let k = k + 1
end
let ncmp = nb - 7
echo "prbs_before_idle: bits read $&nb, compared $&ncmp, ones $&nones, errors $&nerr"
* ---------- words after wake: from 121 ns (the first word after wake may hold copies taken in idle:
* the logic re-locks)
let nb = 0
let t = 121n
let go = 1
while go gt 0
  let tw = -1
  meas tran tw when v(ckw)=vh rise=1 from=$&t
  if tw lt t
    let go = 0
  else
    if tw gt 137.5n
      let go = 0
    else
      foreach q q0 q1 q2 q3
        meas tran qv find v($q) at=$&tw
        let rx[nb] = qv gt vh
        let nb = nb + 1
      end
      let t = tw + 1n
    end
  end
end
let k = 7
let nerr = 0
let nones = 0
while k lt nb
  let nerr = nerr + abs(rx[k] - abs(rx[k-6] - rx[k-7]))
  let nones = nones + rx[k]
  let k = k + 1
end
let ncmp = nb - 7
echo "prbs_after_wake: bits read $&nb, compared $&ncmp, ones $&nones, errors $&nerr"
meas tran ckw_first when v(ckw)=vh rise=1
meas tran ckw_wake when v(ckw)=vh rise=1 from=116n
* ---------- Q's delay after CKW falls (last crossing within the half word), every word 6..111 ns
foreach q q0 q1 q2 q3
  let dmin = 1
  let dmax = -1
  let nch = 0
  let t = 6n
  let go = 1
  while go gt 0
    let tf = -1
    meas tran tf when v(ckw)=vh fall=1 from=$&t
    if tf lt t
      let go = 0
    else
      if tf gt 109n
        let go = 0
      else
        let tq = -1
        let tto = tf + 1.6n
        meas tran tq when v($q)=vh cross=last from=$&tf to=$&tto
        if tq gt tf
          let d = tq - tf
          let nch = nch + 1
          if d lt dmin
            let dmin = d
          end
          if d gt dmax
            let dmax = d
          end
        end
        let t = tf + 1n
      end
    end
  end
  let dminp = dmin*1e12
  let dmaxp = dmax*1e12
  echo "delay_after_ckw_fall $q: $&dminp .. $&dmaxp ps over $&nch changes"
end
* ---------- clocks: CKW and CK1G25 duty, edges; shifter delays
meas tran w_r1 when v(ckw)=vh rise=10
meas tran w_f1 when v(ckw)=vh fall=1 from=w_r1
meas tran w_r2 when v(ckw)=vh rise=1 from=w_f1
let ckw_duty = (w_f1-w_r1)/(w_r2-w_r1)
let ckw_period_ns = (w_r2-w_r1)*1e9
echo "ckw_duty = $&ckw_duty, period $&ckw_period_ns ns"
meas tran k_r1 when v(ck)=vh rise=20
meas tran k_f1 when v(ck)=vh fall=1 from=k_r1
meas tran k_r2 when v(ck)=vh rise=1 from=k_f1
let ck_duty = (k_f1-k_r1)/(k_r2-k_r1)
echo "ck1g25 high fraction = $&ck_duty"
let v20 = 0.2*vddmax
let v80 = 0.8*vddmax
meas tran ckw_tr trig v(ckw) val=$&v20 rise=10 targ v(ckw) val=$&v80 rise=10
meas tran ckw_tf trig v(ckw) val=$&v80 fall=10 targ v(ckw) val=$&v20 fall=10
let kd = v(kn)-v(kp)
meas tran kx_r when kd=0 rise=20
meas tran ko_r when v(ck)=vh rise=1 from=kx_r
meas tran kx_f when kd=0 fall=20
meas tran ko_f when v(ck)=vh fall=1 from=kx_f
let ls_k_rise_ps = (ko_r-kx_r)*1e12
let ls_k_fall_ps = (ko_f-kx_f)*1e12
echo "clock shifter delay rise/fall: $&ls_k_rise_ps / $&ls_k_fall_ps ps"
let dd = v(dn)-v(dp)
meas tran dx_r when dd=0 rise=10
meas tran do_r when v(dinb)=vh rise=1 from=dx_r
meas tran dx_f when dd=0 fall=10
meas tran do_f when v(dinb)=vh fall=1 from=dx_f
let ls_d_rise_ps = (do_r-dx_r)*1e12
let ls_d_fall_ps = (do_f-dx_f)*1e12
echo "data shifter delay rise/fall: $&ls_d_rise_ps / $&ls_d_fall_ps ps"
* sampling instant (the samplers' gates close) and the copy's end, against the data's bit
meas tran tckr when v(ck)=vh rise=40
meas tran tsn when v(sckn)=vh fall=1 from=tckr
meas tran tsp when v(sckp)=vh rise=1 from=tckr
let d_sn = (tsn-tckr)*1e12
let d_sp = (tsp-tckr)*1e12
echo "after CK1G25 rises (mid-bit): SCKN falls $&d_sn ps, SCKP rises $&d_sp ps"
meas tran tp3 when v(ph3)=vh fall=8
let tp3a = tp3 - 0.8n
meas tran tbs when v(sckn)=vh rise=last from=$&tp3a to=tp3
meas tran tp3b when v(ph3b)=vh rise=1 from=tbs
meas tran tmid when v(sckp)=vh rise=1 from=tbs
let d_p3 = (tp3-tbs)*1e12
let d_p3b = (tp3b-tbs)*1e12
let d_mid = (tmid-tbs)*1e12
echo "after a bit starts (SCKN rises): PH3B rises $&d_p3b ps, PH3 falls $&d_p3 ps; the next mid-bit (SCKP rises) $&d_mid ps"
* ---------- power at 8..108 ns (mission) and in idle (113..116 ns)
meas tran icc_k avg i(VCC1) from=8n to=108n
meas tran icc_d avg i(VCC2) from=8n to=108n
meas tran idd_k avg i(VDD1) from=8n to=108n
meas tran idd_d avg i(VDD2) from=8n to=108n
meas tran idd_div avg i(VDD3) from=8n to=108n
meas tran idd_des avg i(VDD4) from=8n to=108n
let p_lsk_mw = -(icc_k*vecmax(v(vcck)) + idd_k*vddmax)*1e3
let p_lsd_mw = -(icc_d*vecmax(v(vccd)) + idd_d*vddmax)*1e3
let p_div_mw = -idd_div*vddmax*1e3
let p_des_mw = -idd_des*vddmax*1e3
echo "power: clock shifter $&p_lsk_mw mW, data shifter $&p_lsd_mw mW, cmos_div4 $&p_div_mw mW (its lines into nine deserialisers), cmos_deser4 $&p_des_mw mW"
meas tran icc_k_idle avg i(VCC1) from=113n to=116n
meas tran idd_k_idle avg i(VDD1) from=113n to=116n
meas tran idd_div_idle avg i(VDD3) from=113n to=116n
meas tran idd_des_idle avg i(VDD4) from=113n to=116n
* levels in idle (from 1 ns after IDLE rises)
let dq = v(q0)+v(q1)+v(q2)+v(q3)
meas tran idle_q_min min dq from=113n to=116n
meas tran idle_q_max max dq from=113n to=116n
meas tran idle_ckw_max max v(ckw) from=113n to=116n
meas tran idle_ckw_min min v(ckw) from=113n to=116n
meas tran idle_ck_max max v(ck) from=113n to=116n
meas tran idle_dinb_max max v(dinb) from=113n to=116n
* ---------- stress: every node of an sg13_lv device, its largest and smallest voltage
let hi = v(vdds)*0
let lo = v(vdds)*0
foreach n ck ckw dinb idle idleb ph0 ph0b ph1 ph1b ph2 ph2b ph3 ph3b q0 q1 q2 q3 sckn sckp vddd vddk vdds vddv xdes.mid xdes.mid2 xdes.nb xdes.nb2 xdes.o0 xdes.o1 xdes.o2 xdes.s0 xdes.s1 xdes.s2 xdes.s3 xdiv.a0 xdiv.a1 xdiv.a2 xdiv.a3 xdiv.cw1 xdiv.f1 xdiv.f1b xdiv.f2 xdiv.f2b xdiv.idlep xdiv.m1 xdiv.m2 xdiv.mb1 xdiv.mb2 xdiv.sf1 xdiv.sf2 xdiv.ua xdiv.ub xdiv.y0 xdiv.y1 xdiv.y2 xdiv.y3 xdiv.z0 xdiv.z1 xdiv.z2 xdiv.z3 xlsd.an xlsd.ap xlsd.d1 xlsd.d2 xlsd.idleb xlsd.s xlsd.xn xlsd.xp xlsk.an xlsk.ap xlsk.d1 xlsk.d2 xlsk.idleb xlsk.s xlsk.xn xlsk.xp
  let x = v($n)
  let hi = hi + (x - hi)*(x gt hi)
  let lo = lo + (x - lo)*(x lt lo)
  let xm = vecmax(x)
  let xn = vecmin(x)
  if xm gt vddmax + 0.02
    meas tran xmax max v($n)
    echo "  above VDD + 20 mV: $n max $&xm"
  end
  if xn lt -0.02
    meas tran xmin min v($n)
    echo "  below VSS - 20 mV: $n min $&xn"
  end
end
let vmax = vecmax(hi)
let vmin = vecmin(lo)
echo "stress: largest node voltage $&vmax V, smallest $&vmin V"
* every sg13_lv device (devices with the same terminals once): the largest difference between any
* two of its terminals, bulk included, at the same time (max - min of its terminals)
let smax = 0
set sa = ( )
set sa = ( $sa vss0 ck vss0 sckn vss0 idle vss0 idleb vss0 sckn vss0 vddv vss0 sckp vss0 vddv vss0 )
set sa = ( $sa vddv vss0 sckn vss0 sckn vss0 vddv vss0 sckp vss0 vddv vss0 vddv vss0 sckn vss0 sckn )
set sa = ( $sa vddv vss0 sckn vddv vss0 vddv vddv vss0 vddv vddv vss0 vddv vddv vss0 vddv vddv vss0 )
set sa = ( $sa vddv vss0 vddv idleb vss0 ph0b vss0 ph0 vss0 vddv vss0 vddv idleb vss0 ph1b vss0 ph1 )
set sa = ( $sa vss0 vddv vss0 vddv idleb vss0 ph2b vss0 ph2 vss0 vddv vss0 vddv idleb vss0 ph3b vss0 )
set sa = ( $sa ph3 vss0 vddv vss0 ckw vss0 dinb vss0 vdds vss0 sckn idleb vss0 vdds vss0 ph0b vss0 )
set sa = ( $sa ph1b vss0 ph2b vss0 vdds vss0 ph3b vss0 vdds vss0 ph3b vss0 vdds vss0 ph3b vss0 ph3b )
set sa = ( $sa vss0 q3 vss0 vss0 idle vss0 vss0 vss0 vss0 vddk vddk vddk ck vss0 vss0 vss0 idle vss0 )
set sa = ( $sa vss0 vss0 vss0 vddd vddd vddd dinb vss0 )
set sb = ( )
set sb = ( $sb ck sckn sckn sckp idle idleb idleb vddv sckp vddv xdiv.m1 xdiv.m1 sckn vddv xdiv.f1 )
set sb = ( $sb xdiv.f1 xdiv.f1 xdiv.f1 sckp vddv sckp vddv xdiv.m2 xdiv.m2 sckn vddv xdiv.f2 xdiv.f2 )
set sb = ( $sb xdiv.f2 xdiv.f2 sckp vddv sckn vddv xdiv.f1 sckn vddv xdiv.sf1 xdiv.f2b xdiv.f2 xdiv.sf2 )
set sb = ( $sb xdiv.f2 xdiv.f2b xdiv.f2 xdiv.f2 xdiv.f2b xdiv.f2 xdiv.f2b xdiv.f2 xdiv.sf2 xdiv.a0 )
set sb = ( $sb xdiv.a0 idleb xdiv.a0 vddv ph0b vddv ph0 ph0b xdiv.a1 xdiv.a1 idleb xdiv.a1 vddv ph1b )
set sb = ( $sb vddv ph1 ph1b xdiv.a2 xdiv.a2 idleb xdiv.a2 vddv ph2b vddv ph2 ph2b xdiv.a3 xdiv.a3 )
set sb = ( $sb idleb xdiv.a3 vddv ph3b vddv ph3 ph3b xdiv.cw1 xdiv.cw1 ckw vddv dinb sckp xdes.mid )
set sb = ( $sb xdes.mid sckp vdds vdds xdes.mid2 xdes.mid2 ph0 vdds ph1 vdds ph2 vdds xdes.o0 xdes.o0 )
set sb = ( $sb ph3 q0 xdes.o1 xdes.o1 ph3 q1 xdes.o2 xdes.o2 ph3 q2 ph3 vdds q3 vdds xlsk.idleb xlsk.idleb )
set sb = ( $sb vddk idle xlsk.idleb xlsk.an xlsk.ap xlsk.d1 xlsk.d1 xlsk.d2 vddk ck xlsd.idleb xlsd.idleb )
set sb = ( $sb vddd idle xlsd.idleb xlsd.an xlsd.ap xlsd.d1 xlsd.d1 xlsd.d2 vddd dinb )
set sc = ( )
set sc = ( $sc sckn vddv sckp vddv idleb vddv xdiv.idlep xdiv.idlep xdiv.f2b xdiv.f2b xdiv.mb1 xdiv.mb1 )
set sc = ( $sc xdiv.mb1 xdiv.mb1 xdiv.sf1 xdiv.sf1 xdiv.f1b xdiv.f1b xdiv.f1b xdiv.f1b xdiv.f1 xdiv.f1 )
set sc = ( $sc xdiv.mb2 xdiv.mb2 xdiv.mb2 xdiv.mb2 xdiv.sf2 xdiv.sf2 xdiv.f2b xdiv.f2b xdiv.f2b xdiv.f2b )
set sc = ( $sc xdiv.f1 xdiv.f1b xdiv.ua xdiv.f1b xdiv.f1 xdiv.ub xdiv.ua xdiv.ua xdiv.y0 xdiv.ua )
set sc = ( $sc xdiv.ua xdiv.y1 xdiv.ub xdiv.ub xdiv.y2 xdiv.ub xdiv.ub xdiv.y3 xdiv.y0 xdiv.y0 xdiv.a0 )
set sc = ( $sc xdiv.idlep xdiv.z0 xdiv.z0 xdiv.z0 ph0b vddv xdiv.y1 xdiv.y1 xdiv.a1 xdiv.idlep xdiv.z1 )
set sc = ( $sc xdiv.z1 xdiv.z1 ph1b vddv xdiv.y2 xdiv.y2 xdiv.a2 xdiv.idlep xdiv.z2 xdiv.z2 xdiv.z2 )
set sc = ( $sc ph2b vddv xdiv.y3 xdiv.y3 xdiv.a3 xdiv.idlep xdiv.z3 xdiv.z3 xdiv.z3 ph3b vddv xdiv.f2 )
set sc = ( $sc xdiv.f2 xdiv.cw1 xdiv.cw1 sckn vdds xdes.nb xdes.nb xdes.mid2 xdes.mid2 xdes.mid2 )
set sc = ( $sc xdes.nb2 xdes.nb2 xdes.nb2 xdes.nb2 xdes.nb2 xdes.nb2 xdes.nb2 xdes.nb2 xdes.s0 xdes.s0 )
set sc = ( $sc q0 vdds xdes.s1 xdes.s1 q1 vdds xdes.s2 xdes.s2 q2 vdds xdes.nb2 xdes.nb2 xdes.s3 )
set sc = ( $sc xdes.s3 xlsk.xp xlsk.xn xlsk.idleb xlsk.idleb xlsk.s xlsk.d1 xlsk.d2 xlsk.d1 xlsk.d2 )
set sc = ( $sc xlsk.idleb xlsk.d2 xlsk.d2 xlsd.xp xlsd.xn xlsd.idleb xlsd.idleb xlsd.s xlsd.d1 xlsd.d2 )
set sc = ( $sc xlsd.d1 xlsd.d2 xlsd.idleb xlsd.d2 xlsd.d2 )
set sd = ( )
set sd = ( $sd sckn vddv sckp vddv idleb vddv xdiv.idlep xdiv.idlep xdiv.m1 xdiv.m1 xdiv.mb1 xdiv.mb1 )
set sd = ( $sd xdiv.sf1 xdiv.sf1 xdiv.sf1 xdiv.sf1 xdiv.f1b xdiv.f1b xdiv.sf1 xdiv.sf1 xdiv.m2 xdiv.m2 )
set sd = ( $sd xdiv.mb2 xdiv.mb2 xdiv.sf2 xdiv.sf2 xdiv.sf2 xdiv.sf2 xdiv.f2b xdiv.f2b xdiv.sf2 xdiv.sf2 )
set sd = ( $sd xdiv.ua xdiv.ua xdiv.ua xdiv.ub xdiv.ub xdiv.ub xdiv.y0 xdiv.y0 xdiv.y0 xdiv.y1 xdiv.y1 )
set sd = ( $sd xdiv.y1 xdiv.y2 xdiv.y2 xdiv.y2 xdiv.y3 xdiv.y3 xdiv.y3 xdiv.y0 xdiv.y0 xdiv.z0 xdiv.z0 )
set sd = ( $sd xdiv.z0 xdiv.z0 xdiv.z0 ph0b vddv xdiv.y1 xdiv.y1 xdiv.z1 xdiv.z1 xdiv.z1 xdiv.z1 )
set sd = ( $sd xdiv.z1 ph1b vddv xdiv.y2 xdiv.y2 xdiv.z2 xdiv.z2 xdiv.z2 xdiv.z2 xdiv.z2 ph2b vddv )
set sd = ( $sd xdiv.y3 xdiv.y3 xdiv.z3 xdiv.z3 xdiv.z3 xdiv.z3 xdiv.z3 ph3b vddv xdiv.f2 xdiv.f2 )
set sd = ( $sd xdiv.cw1 xdiv.cw1 xdes.mid xdes.mid xdes.nb xdes.nb xdes.nb xdes.nb xdes.nb xdes.nb2 )
set sd = ( $sd xdes.nb2 xdes.s0 xdes.s0 xdes.s1 xdes.s1 xdes.s2 xdes.s2 xdes.s0 xdes.s0 xdes.o0 xdes.o0 )
set sd = ( $sd xdes.s1 xdes.s1 xdes.o1 xdes.o1 xdes.s2 xdes.s2 xdes.o2 xdes.o2 xdes.s3 xdes.s3 xdes.s3 )
set sd = ( $sd xdes.s3 xlsk.xp xlsk.xn xlsk.idleb xlsk.idleb xlsk.s xlsk.s xlsk.s xlsk.d1 xlsk.d2 )
set sd = ( $sd xlsk.idleb xlsk.d2 xlsk.d2 xlsd.xp xlsd.xn xlsd.idleb xlsd.idleb xlsd.s xlsd.s xlsd.s )
set sd = ( $sd xlsd.d1 xlsd.d2 xlsd.idleb xlsd.d2 xlsd.d2 )
set sl = ( )
set sl = ( $sl xdiv.xmk1n xdiv.xmk1p xdiv.xmk2n xdiv.xmk2p xdiv.xmvn xdiv.xmvp xdiv.xmv2n xdiv.xmv2p )
set sl = ( $sl xdiv.xma1n xdiv.xma1p xdiv.xmb1n xdiv.xmb1p xdiv.xmc1n xdiv.xmc1p xdiv.xmd1n xdiv.xmd1p )
set sl = ( $sl xdiv.xme1n xdiv.xme1p xdiv.xmf1n xdiv.xmf1p xdiv.xma2n xdiv.xma2p xdiv.xmb2n xdiv.xmb2p )
set sl = ( $sl xdiv.xmc2n xdiv.xmc2p xdiv.xmd2n xdiv.xmd2p xdiv.xme2n xdiv.xme2p xdiv.xmf2n xdiv.xmf2p )
set sl = ( $sl xdiv.xmu1n xdiv.xmu1p xdiv.xmu1u xdiv.xmu0n xdiv.xmu0p xdiv.xmu0u xdiv.xmy0n xdiv.xmy0p )
set sl = ( $sl xdiv.xmy0u xdiv.xmy1n xdiv.xmy1p xdiv.xmy1u xdiv.xmy2n xdiv.xmy2p xdiv.xmy2u xdiv.xmy3n )
set sl = ( $sl xdiv.xmy3p xdiv.xmy3u xdiv.xmpa0n xdiv.xmpa0p xdiv.xmpg0n xdiv.xmpg0p xdiv.xmph0 xdiv.xmpb0n )
set sl = ( $sl xdiv.xmpb0p xdiv.xmpc0n xdiv.xmpc0p xdiv.xmpa1n xdiv.xmpa1p xdiv.xmpg1n xdiv.xmpg1p )
set sl = ( $sl xdiv.xmph1 xdiv.xmpb1n xdiv.xmpb1p xdiv.xmpc1n xdiv.xmpc1p xdiv.xmpa2n xdiv.xmpa2p )
set sl = ( $sl xdiv.xmpg2n xdiv.xmpg2p xdiv.xmph2 xdiv.xmpb2n xdiv.xmpb2p xdiv.xmpc2n xdiv.xmpc2p )
set sl = ( $sl xdiv.xmpa3n xdiv.xmpa3p xdiv.xmpg3n xdiv.xmpg3p xdiv.xmph3 xdiv.xmpb3n xdiv.xmpb3p )
set sl = ( $sl xdiv.xmpc3n xdiv.xmpc3p xdiv.xmw1n xdiv.xmw1p xdiv.xmw3n xdiv.xmw3p xdes.xman xdes.xmap )
set sl = ( $sl xdes.xmbn xdes.xmbp xdes.xmcn xdes.xmcp xdes.xmci xdes.xmdn xdes.xmdp xdes.xms0n xdes.xms0p )
set sl = ( $sl xdes.xms1n xdes.xms1p xdes.xms2n xdes.xms2p xdes.xmi0n xdes.xmi0p xdes.xmt0n xdes.xmt0p )
set sl = ( $sl xdes.xmi1n xdes.xmi1p xdes.xmt1n xdes.xmt1p xdes.xmi2n xdes.xmi2p xdes.xmt2n xdes.xmt2p )
set sl = ( $sl xdes.xms3n xdes.xms3p xdes.xmi3n xdes.xmi3p xlsk.xmsp xlsk.xmsn xlsk.xmi1 xlsk.xmi2 )
set sl = ( $sl xlsk.xmtl xlsk.xmn1 xlsk.xmn2 xlsk.xmp1 xlsk.xmp2 xlsk.xmpu xlsk.xmo1 xlsk.xmo3 xlsd.xmsp )
set sl = ( $sl xlsd.xmsn xlsd.xmi1 xlsd.xmi2 xlsd.xmtl xlsd.xmn1 xlsd.xmn2 xlsd.xmp1 xlsd.xmp2 xlsd.xmpu )
set sl = ( $sl xlsd.xmo1 xlsd.xmo3 )
let i = 1
while i le 145
  set na = $sa[$&i]
  set nb = $sb[$&i]
  set nc = $sc[$&i]
  set nd = $sd[$&i]
  let a = v($na)
  let b = v($nb)
  let c = v($nc)
  let d = v($nd)
  let hab = (a+b+abs(a-b))/2
  let hcd = (c+d+abs(c-d))/2
  let lab = (a+b-abs(a-b))/2
  let lcd = (c+d-abs(c-d))/2
  let s = vecmax((hab+hcd+abs(hab-hcd))/2 - (lab+lcd-abs(lab-lcd))/2)
  let smax = smax + (s - smax)*(s gt smax)
  if s gt vddmax + 0.04
    set nl = $sl[$&i]
    echo "  $nl ($na $nb $nc $nd): $&s V"
  end
  let i = i + 1
end
echo "stress: largest difference between two terminals of one sg13_lv device $&smax V"
wrdata backend.txt v(kp) v(kn) v(dp) v(dn) v(ck) v(dinb) v(ckw) v(sckp) v(sckn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph3b) v(q0) v(q1) v(q2) v(q3) v(idle)
* ---------- part 2: margin of the data's phase (dly) against CK1G25, 32 ns runs at a 4 ps step; the loop's
* variables live in the const plot, which every run's plot sees
set mainplot = $curplot
setplot const
let rxref = vector(1000)*0
let nbref = 0
let lo_ok = 0
let hi_bad = 0
let res_late = 0
let res_early = 0
let dtest = 0
let stage = 0
setplot $mainplot
while stage lt 3
  alterparam dly = $&dtest
  reset
  tran 1p 32n 0 4p uic
  let vh = 0.5*vecmax(v(vdds))
  let rx = vector(1000)*0
  let nb = 0
  let t = 6n
  let go = 1
  while go gt 0
    let tw = -1
    meas tran tw when v(ckw)=vh rise=1 from=$&t
    if tw lt t
      let go = 0
    else
      if tw gt 31.5n
        let go = 0
      else
        foreach q q0 q1 q2 q3
          meas tran qv find v($q) at=$&tw
          let rx[nb] = qv gt vh
          let nb = nb + 1
        end
        let t = tw + 1n
      end
    end
  end
  if stage eq 0
    let const.rxref = rx
    let const.nbref = nb
    let const.stage = 1
    let const.lo_ok = 0
    let const.hi_bad = 600e-12
    let const.dtest = 300e-12
  else
    let k = 0
    let nerr = 0
    while k lt nbref
      let nerr = nerr + abs(rx[k] - rxref[k])
      let k = k + 1
    end
    if nb ne nbref
      let nerr = nerr + 1
    end
    let dps = dtest*1e12
    echo "  margin run: dly $&dps ps, bits $&nb, errors against dly 0: $&nerr"
    if nerr eq 0
      let const.lo_ok = dtest
    else
      let const.hi_bad = dtest
    end
    if abs(hi_bad - lo_ok) lt 11e-12
      if stage eq 1
        let const.res_late = lo_ok
        let const.stage = 2
        let const.lo_ok = 0
        let const.hi_bad = -600e-12
        let const.dtest = -300e-12
      else
        let const.res_early = lo_ok
        let const.stage = 3
      end
    else
      let const.dtest = (lo_ok + hi_bad)/2
    end
  end
end
let ml = res_late*1e12
let me = res_early*1e12
echo "margin of DATA against CK1G25 (bits $&nbref each run): late $&ml ps, early $&me ps (last shift with every bit right)"
.endc
.end
