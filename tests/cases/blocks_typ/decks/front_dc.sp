* front_dc: DC figures of rx_front at typ, CTLE code 3, pads driven by one floating DC source VD
* Hand deck of the link model's typ test inputs: replace $ROOT (here and in body.inc) by the project's
* root, copy the kit's ngspice .spiceinit beside it, run PDK=ihp-sg13g2 ngspice -b DECK.
* (pad diff) so that term sets the common mode.
*  offset: o = (SUM(+V) + SUM(-V))/2 at V = 30 mV (the loop's own tap term cancels), OFS codes 0, 127
*  tap:    D(code) = SUM(+V) - SUM(-V) at V = 150 mV, TAP codes 0, 63: T(code) - T(0) = -(D(code) - D(0))/2;
*  error threshold and compression: DC sweep of VD at ERR code 32 (wrdata, post-processed)
.include body.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach oc 0 127
  alterparam ocode=$oc
  reset
  alter vd dc = 0.03
  op
  let sp = (v(sump)-v(sumn))*1000
  set spv = "$&sp"
  alter vd dc = -0.03
  op
  let sm = (v(sump)-v(sumn))*1000
  echo "ofs $oc: sum_plus_mv $spv sum_minus_mv $&sm"
end
alterparam ocode=64
foreach tc 0 63
  alterparam tcode=$tc
  reset
  alter vd dc = 0.15
  op
  let sp = (v(sump)-v(sumn))*1000
  set spv = "$&sp"
  alter vd dc = -0.15
  op
  let sm = (v(sump)-v(sumn))*1000
  echo "tap $tc: sum_plus_mv $spv sum_minus_mv $&sm"
end
alterparam tcode=0
foreach ec 32
  alterparam ecode=$ec
  reset
  dc vd -0.35 0.35 0.002
  let sumd = v(sump)-v(sumn)
  let epd = v(epp)-v(epn)
  wrdata dcsweep_e$ec sumd epd
end
.endc
.end
