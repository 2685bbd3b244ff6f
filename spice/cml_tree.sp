.subckt cml_tree DP DN EP EN CKP CKN L0P L0N L1P L1N L2P L2N L3P L3N L4P L4N L5P L5N L6P L6N
+ L7P L7N LEP LEN K1P K1N IB VCC VSS
* clock followers, one pair a net (ief each side, sized so that the follower's falling edge, ief /
* C_net, stays within about 0.3 of the net's half period at typ and 0.4 at slow):
*   CBS drives 6 clock pairs (FF_D, FF_E at 1 mA, /2 at 0.8 mA) and its trunk, ~110 fF a side;
*   C5S 10 (0.5 / 0.4 mA), ~110 fF; C2S 16 (0.4 / 0.3 mA and K1's 2 mA pair), ~250 fF;
*   C1S 23 (0.2 mA), ~220 fF. Followers at the density of the latches' own followers before
*   (nf units: 0.3 mA a unit on CBS, 0.16 on C5S, 0.09 on C2S, 0.05 on C1S), so the clock pairs'
*   bases sit where they were and the tails keep their Vce (at slow_cold the tails' headroom is
*   VCC - 2 Vbe - the tail's emitter drop less the dip where the clock sides cross). Each net's
*   IBT (IBB, IB5, IB2, IB1: 0.1 V under IB) feeds the tails of the latches on that net, whose
*   emitter drop is then 0.1 V (the design review of the lean lane, U5).
XFB CKP CKN CBSP CBSN IB IBB VCC VSS cml_ckfol ief=1.5m nt=3 nf=5
XF5 C5P C5N C5SP C5SN IB IB5 VCC VSS cml_ckfol ief=0.8m nt=2 nf=5
XF2 C2P C2N C2SP C2SN IB IB2 VCC VSS cml_ckfol ief=0.7m nt=1 nf=8
XF1 C1P C1N C1SP C1SN IB IB1 VCC VSS cml_ckfol ief=0.5m nt=1 nf=10
* retimers at 10 GHz: 1 mA tails (0.3 V on 300 ohm, tau ~ 300 ohm x 25 fF ~ 8 ps)
XFFD DP DN CBSP CBSN DRP DRN IBB VCC VSS cml_dff it=1m nt=2
XFFE EP EN CBSP CBSN ERP ERN IBB VCC VSS cml_dff it=1m nt=2
* dividers: each drives its own master and the next net's follower pair
XDV1 CBSN CBSP C5P C5N IBB VCC VSS div2 it=0.8m nt=2
XDV2 C5SN C5SP C2P C2N IB5 VCC VSS div2 it=0.5m nt=1
XDV3 C2SN C2SP C1P C1N IB2 VCC VSS div2 it=0.4m nt=1
* stage 1 at 5 GHz: 10 Gb/s in, 5 Gb/s out
XS1 DRP DRN C5SP C5SN A0P A0N A1P A1N IB5 VCC VSS demux12 it=0.4m nt=1
* stage 2 at 2.5 GHz
XS2A A0P A0N C2SP C2SN B0P B0N B2P B2N IB2 VCC VSS demux12 it=0.3m nt=1
XS2B A1P A1N C2SP C2SN B1P B1N B3P B3N IB2 VCC VSS demux12 it=0.3m nt=1
* stage 3 at 1.25 GHz: the lines
XS3A B0P B0N C1SP C1SN L0P L0N L4P L4N IB1 VCC VSS demux12 it=0.2m nt=1
XS3B B1P B1N C1SP C1SN L1P L1N L5P L5N IB1 VCC VSS demux12 it=0.2m nt=1
XS3C B2P B2N C1SP C1SN L2P L2N L6P L6N IB1 VCC VSS demux12 it=0.2m nt=1
XS3D B3P B3N C1SP C1SN L3P L3N L7P L7N IB1 VCC VSS demux12 it=0.2m nt=1
* error path: line 0 pruned, stage by stage as L0's path
XP1F ERP ERN C5SN C5SP EA1P EA1N IB5 VCC VSS cml_dff it=0.4m nt=1
XP1L EA1P EA1N C5SP C5SN EA0P EA0N IB5 VCC VSS cml_latch it=0.4m nt=1
XP2F EA0P EA0N C2SN C2SP EB1P EB1N IB2 VCC VSS cml_dff it=0.3m nt=1
XP2L EB1P EB1N C2SP C2SN EB0P EB0N IB2 VCC VSS cml_latch it=0.3m nt=1
XP3F EB0P EB0N C1SN C1SP EC1P EC1N IB1 VCC VSS cml_dff it=0.2m nt=1
XP3L EC1P EC1N C1SP C1SN LEP LEN IB1 VCC VSS cml_latch it=0.2m nt=1
* K1 buffer: 2 mA into 150 ohm for ~250 fF a side (10 shifters x 20 fF + wire), tau ~ 36 ps, so
* K1 rises ~10-20 ps before the lines (stage-3 latches: 1.5k x ~30 fF) change; its data is C1 at
* CML logic level, its clock C2S (swapped); loads w=2.5u l=1.187u by cml_latch's guarded formula
* (0.8 mA/um; the old formula gave w=1u l=0.311u with 2 mA: the first landing's review, L8, U6)
XK1 C1P C1N C2SN C2SP K1P K1N IB2 VCC VSS cml_latch it=2m nt=4 np=2
* estimated wiring of the tree's nets: the clock inputs run locally to their follower pair (C1 also
* to K1's data pair); the shifted trunks run to every latch of the net (~1 fF a clock pin more)
CwCKP CKP VSS 5f ; EST-WIRE
CwCKN CKN VSS 5f ; EST-WIRE
CwC5P C5P VSS 5f ; EST-WIRE
CwC5N C5N VSS 5f ; EST-WIRE
CwC2P C2P VSS 5f ; EST-WIRE
CwC2N C2N VSS 5f ; EST-WIRE
CwC1P C1P VSS 10f ; EST-WIRE
CwC1N C1N VSS 10f ; EST-WIRE
CwCBSP CBSP VSS 16f ; EST-WIRE
CwCBSN CBSN VSS 16f ; EST-WIRE
CwC5SP C5SP VSS 20f ; EST-WIRE
CwC5SN C5SN VSS 20f ; EST-WIRE
CwC2SP C2SP VSS 30f ; EST-WIRE
CwC2SN C2SN VSS 30f ; EST-WIRE
CwC1SP C1SP VSS 50f ; EST-WIRE
CwC1SN C1SN VSS 50f ; EST-WIRE
CwK1P K1P VSS 40f ; EST-WIRE
CwK1N K1N VSS 40f ; EST-WIRE
CwDRP DRP VSS 5f ; EST-WIRE
CwDRN DRN VSS 5f ; EST-WIRE
CwERP ERP VSS 5f ; EST-WIRE
CwERN ERN VSS 5f ; EST-WIRE
* the nets' tail lines (IBT of each cml_ckfol) run beside their trunks
CwIBB IBB VSS 10f ; EST-WIRE
CwIB5 IB5 VSS 15f ; EST-WIRE
CwIB2 IB2 VSS 25f ; EST-WIRE
CwIB1 IB1 VSS 40f ; EST-WIRE
.ends cml_tree
