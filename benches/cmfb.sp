* AMPLE-RX output common-mode loop, Tian probe between the CMFB amplifier and the sinks

* ---- Receiver with the probe in the CMFB net -------------------------------------------------
* Same wiring as rx_analog, with the net between the amplifier's diode (CMA) and the
* controlled sinks (CMG) opened for the probe. Vprobe runs from the driving side to the
* driven side, and Iprobe feeds the driven side.
.subckt rx_analog_probe RFP RFN LOP LON OUTP OUTN RST PD BIASOK VDD VSS vinject=0 iinject=0
Xcore    RFP RFN VCMI VCMI LOP LON IFP IFN VCAS VTAIL VBP VDD VSS          rx_core
Xcg      IFP IFN OUTP OUTN VBCG VDD                                        cg_stage
Xload    OUTP OUTN CMA CMG VBN VBNC VCMO VBP RST PD VDD VSS                load_cmfb
Xbias    PD VTAIL VCAS VCMI VCMI VBP VBCG VBN VBNC VCMO BIASOK VDD VSS     bias
XCWIP    IFP   VSS   cap_cmim  w=1.6u  l=1.6u
XCWIN    IFN   VSS   cap_cmim  w=1.6u  l=1.6u
XCWOP    OUTP  VSS   cap_cmim  w=2.5u  l=2.5u
XCWON    OUTN  VSS   cap_cmim  w=2.5u  l=2.5u
XCWCM    CMA   VSS   cap_cmim  w=1.14u l=1.14u
Vprobe   CMA   CMG   dc 0 ac {vinject}
Iprobe   VSS   CMG   dc 0 ac {iinject}
.ends rx_analog_probe

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VPD      pd    0     0

* LO held static, RF source at zero EMF
VLOP     lops  0     0
RLOP     lops  lop   50
RLON     vdd   lon   50
RRFP     rfp   0     50
RRFN     rfn   0     50
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Probe copies, reset switch open and closed, each with its limiter load -----------------
Xvolt    rfp rfn lop lon outpv outnv 0   pd okv  vdd 0   rx_analog_probe vinject=1 iinject=0
Xcurr    rfp rfn lop lon outpi outni 0   pd oki  vdd 0   rx_analog_probe vinject=0 iinject=1
Xvoltr   rfp rfn lop lon outpw outnw vdd pd okw  vdd 0   rx_analog_probe vinject=1 iinject=0
Xcurrr   rfp rfn lop lon outpj outnj vdd pd okj  vdd 0   rx_analog_probe vinject=0 iinject=1
CLPV     outpv 0     200f
CLNV     outnv 0     200f
CLPI     outpi 0     200f
CLNI     outni 0     200f
CLPW     outpw 0     200f
CLNW     outnw 0     200f
CLPJ     outpj 0     200f
CLNJ     outnj 0     200f
CLBV     okv   0     50f
CLBI     oki   0     50f
CLBW     okw   0     50f
CLBJ     okj   0     50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 20 1e3 10e9
wrdata cmfb.txt v(xvolt.cmg) v.xvolt.vprobe#branch v(xcurr.cmg) v.xcurr.vprobe#branch v(xvoltr.cmg) v.xvoltr.vprobe#branch v(xcurrr.cmg) v.xcurrr.vprobe#branch
.endc
.end
