* front_ac: ac transfer V(SUM diff)/V(pad diff) of rx_front per CTLE code (TAP code 0), typ corner,
* Hand deck of the link model's typ test inputs: replace $ROOT (here and in body.inc) by the project's
* root, copy the kit's ngspice .spiceinit beside it, run PDK=ihp-sg13g2 ngspice -b DECK.
* the operating point at each code, and the SUM noise (.noise, 1 MHz..40 GHz) at CTLE code 3.
* Pads driven by one floating ideal source VD between INP and INN: the pads sit at the common mode
* that term sets by itself. Loads on OUT and EP as the lane script's front-end deck (40 fF a side).
* Writes fac<K> (f, re, im of v(sump)-v(sumn)) for K = 0..7; front_ac_c<K>.csv is fac<K> with commas.
.include header_typ.inc
.include $ROOT/spice/term.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/ctle_stage.sp
.include $ROOT/spice/ctle.sp
.include $ROOT/spice/idac.sp
.include $ROOT/spice/idac7.sp
.include $ROOT/spice/lat_dac.sp
.include $ROOT/spice/gm_summer.sp
.include $ROOT/spice/ch_cell.sp
.include $ROOT/spice/lim_amp.sp
.include $ROOT/spice/latency.sp
.include $ROOT/spice/dfe_loop.sp
.include $ROOT/spice/err_preamp.sp
.include $ROOT/spice/rx_front.sp
.option itl1=2000 itl2=500
.param ccode=0 tcode=0 lcode=32 ecode=0 ocode=64
VVCC VCC 0 {vcc}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
IIREF IREF VSS 100u
VD INP INN dc 0 ac 1
VIDLE IDLE VSS 0
VC0 C0 VSS {vdd*(ccode-2*floor(ccode/2))}
VC1 C1 VSS {vdd*(floor(ccode/2)-2*floor(ccode/4))}
VC2 C2 VSS {vdd*(floor(ccode/4)-2*floor(ccode/8))}
VT0 T0 VSS {vdd*(tcode-2*floor(tcode/2))}
VT1 T1 VSS {vdd*(floor(tcode/2)-2*floor(tcode/4))}
VT2 T2 VSS {vdd*(floor(tcode/4)-2*floor(tcode/8))}
VT3 T3 VSS {vdd*(floor(tcode/8)-2*floor(tcode/16))}
VT4 T4 VSS {vdd*(floor(tcode/16)-2*floor(tcode/32))}
VT5 T5 VSS {vdd*(floor(tcode/32)-2*floor(tcode/64))}
VL0 L0 VSS {vdd*(lcode-2*floor(lcode/2))}
VL1 L1 VSS {vdd*(floor(lcode/2)-2*floor(lcode/4))}
VL2 L2 VSS {vdd*(floor(lcode/4)-2*floor(lcode/8))}
VL3 L3 VSS {vdd*(floor(lcode/8)-2*floor(lcode/16))}
VL4 L4 VSS {vdd*(floor(lcode/16)-2*floor(lcode/32))}
VL5 L5 VSS {vdd*(floor(lcode/32)-2*floor(lcode/64))}
VE0 E0 VSS {vdd*(ecode-2*floor(ecode/2))}
VE1 E1 VSS {vdd*(floor(ecode/2)-2*floor(ecode/4))}
VE2 E2 VSS {vdd*(floor(ecode/4)-2*floor(ecode/8))}
VE3 E3 VSS {vdd*(floor(ecode/8)-2*floor(ecode/16))}
VE4 E4 VSS {vdd*(floor(ecode/16)-2*floor(ecode/32))}
VE5 E5 VSS {vdd*(floor(ecode/32)-2*floor(ecode/64))}
VO0 O0 VSS {vdd*(ocode-2*floor(ocode/2))}
VO1 O1 VSS {vdd*(floor(ocode/2)-2*floor(ocode/4))}
VO2 O2 VSS {vdd*(floor(ocode/4)-2*floor(ocode/8))}
VO3 O3 VSS {vdd*(floor(ocode/8)-2*floor(ocode/16))}
VO4 O4 VSS {vdd*(floor(ocode/16)-2*floor(ocode/32))}
VO5 O5 VSS {vdd*(floor(ocode/32)-2*floor(ocode/64))}
VO6 O6 VSS {vdd*(floor(ocode/64)-2*floor(ocode/128))}
XF INP INN CTP CTN SUMP SUMN OUTP OUTN EPP EPN IREF C0 C1 C2 T0 T1 T2 T3 T4 T5 L0 L1 L2 L3 L4 L5
+ E0 E1 E2 E3 E4 E5 O0 O1 O2 O3 O4 O5 O6 IDLE IBD VCC VDD VSS rx_front
Cop OUTP VSS 40f
Con OUTN VSS 40f
Cep EPP VSS 40f
Cen EPN VSS 40f
.control
set num_threads=1
set wr_singlescale
option numdgt=8
foreach k 0 1 2 3 4 5 6 7
  alterparam ccode=$k
  reset
  op
  let sumd = (v(sump)-v(sumn))*1000
  let padcm = (v(inp)+v(inn))/2
  echo "code $k: op sum_diff_mv $&sumd pad_cm_v $&padcm"
  ac dec 25 1e6 40e9
  let hr = real(v(sump)-v(sumn))
  let hi = imag(v(sump)-v(sumn))
  wrdata fac$k hr hi
end
alterparam ccode=3
reset
op
noise v(sump,sumn) vd dec 25 1e6 40e9
let nt = onoise_total*1000
echo "code 3: sum_noise_mv $&nt"
.endc
.end
