AMPLE-RX VCMI follower loop, Tian probe between the follower's output and its feedback input
* ------------------------------------------------------------------------------------------
* vcmi_loop.sp   Phase margin of the VCMI follower
* ------------------------------------------------------------------------------------------

* ---- Receiver with the probe in the follower's feedback net ---------------------------------
* Same wiring as rx_analog, with the follower's feedback input (VCMIS of the bias) opened from
* VCMI, which still drives the pair's gate resistors. Vprobe runs from the driving side to the
* driven side, and Iprobe feeds the driven side.
.subckt rx_analog_follower RFP RFN LOP LON OUTP OUTN RST PD BIASOK VDD VSS vinject=0 iinject=0
Xcore    RFP RFN VCMI VCMI LOP LON IFP IFN VCAS VTAIL VBP VDD VSS          rx_core
Xcg      IFP IFN OUTP OUTN VBCG VDD                                        cg_stage
Xload    OUTP OUTN CMFB CMFB VBN VBNC VCMO VBP RST PD VDD VSS              load_cmfb
Xbias    PD VTAIL VCAS VCMI VCMIS VBP VBCG VBN VBNC VCMO BIASOK VDD VSS    bias
XCWIP    IFP   VSS   cap_cmim  w=1.6u  l=1.6u
XCWIN    IFN   VSS   cap_cmim  w=1.6u  l=1.6u
XCWOP    OUTP  VSS   cap_cmim  w=2.5u  l=2.5u
XCWON    OUTN  VSS   cap_cmim  w=2.5u  l=2.5u
XCWCM    CMFB  VSS   cap_cmim  w=1.14u l=1.14u
Vprobe   VCMI  VCMIS dc 0 ac {vinject}
Iprobe   VSS   VCMIS dc 0 ac {iinject}
.ends rx_analog_follower

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VPD      pd    0     0
VRST     rst   0     0

* LO held static, RF source at zero EMF behind its pad. Each copy has its own sources: the
* pair gates follow VCMI, and through the coupling capacitors a shared RF node would carry one
* copy's probe signal into the other.
.subckt drive RFP RFN LOP LON VDD
VLOP     lops  0     0
RLOP     lops  LOP   50
RLON     VDD   LON   50
RRFP     RFP   0     50
RRFN     RFN   0     50
CPADP    RFP   0     200f
CPADN    RFN   0     200f
.ends drive

* ---- Probe copies, each with its limiter load ------------------------------------------------
Xdrivev  rfpv rfnv lopv lonv vdd                         drive
Xdrivei  rfpi rfni lopi loni vdd                         drive
Xvolt    rfpv rfnv lopv lonv outpv outnv rst pd okv  vdd 0   rx_analog_follower vinject=1 iinject=0
Xcurr    rfpi rfni lopi loni outpi outni rst pd oki  vdd 0   rx_analog_follower vinject=0 iinject=1
CLPV     outpv 0     200f
CLNV     outnv 0     200f
CLPI     outpi 0     200f
CLNI     outni 0     200f
CLBV     okv   0     50f
CLBI     oki   0     50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let vcmi_v = v(xvolt.vcmi)
let vcmi_error_mv = 1e3*(v(xvolt.vcmi) - v(xvolt.xbias.cmref))
echo "vcmi_v = $&vcmi_v"
echo "vcmi_error_mv = $&vcmi_error_mv"
ac dec 20 1e3 10e9
wrdata vcmi_loop.txt v(xvolt.vcmis) v.xvolt.vprobe#branch v(xcurr.vcmis) v.xcurr.vprobe#branch
.endc
.end
