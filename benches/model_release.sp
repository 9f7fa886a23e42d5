AMPLE-RX model run: PD release and power-down with the LO static
* ------------------------------------------------------------------------------------------
* model_release.sp   Supply currents, BIASOK delay, settling and power-down
* ------------------------------------------------------------------------------------------

* ---- Receiver with its gate-bias pins and signal currents brought out --------------------
* Same wiring as rx_analog, except that rx_core's gate-bias pins GBP and GBN leave on pins
* of their own, VCMI is brought out for the offset, ammeters sit at the common-gate inputs
* (Vifp, Vifn) and outputs (Voutp, Voutn), and rx_core's VSS pin returns through Vpair,
* whose current is the pair's tail current.
.subckt rx_analog_gb RFP RFN LOP LON OUTP OUTN RST PD BIASOK VDD VSS GBP GBN VCMI
Xcore    RFP RFN GBP GBN LOP LON IFP IFN VCAS VTAIL VBP VDD VSSC           rx_core
Xcg      IFPC IFNC OUTPC OUTNC VBCG VDD                                    cg_stage
Xload    OUTP OUTN CMFB CMFB VBN VBNC VCMO VBP RST PD VDD VSS              load_cmfb
Xbias    PD VTAIL VCAS VCMI VCMI VBP VBCG VBN VBNC VCMO BIASOK VDD VSS     bias
XCWIP    IFP   VSS   cap_cmim  w=1.6u  l=1.6u
XCWIN    IFN   VSS   cap_cmim  w=1.6u  l=1.6u
XCWOP    OUTP  VSS   cap_cmim  w=2.5u  l=2.5u
XCWON    OUTN  VSS   cap_cmim  w=2.5u  l=2.5u
XCWCM    CMFB  VSS   cap_cmim  w=1.14u l=1.14u
Vifp     IFP   IFPC  0
Vifn     IFN   IFNC  0
Voutp    OUTPC OUTP  0
Voutn    OUTNC OUTN  0
Vpair    VSSC  VSS   0
.ends rx_analog_gb

* ---- Supply and controls -----------------------------------------------------------------
* PD starts high, falls at 0.2 us and rises again at 3.8 us.
VDD      vdd   0     {vdd}
VPD      pds   0     pwl(0 {vdd} 200n {vdd} 201n 0 3.8u 0 3.801u {vdd})
RPD      pds   pd    50
VRST     rst   0     0

* LO held static: LOP low, LON high
VLOP     lops  0     0
RLOP     lops  lop   50
RLON     vdd   lon   50

* ---- Gate-bias pins on VCMI, RF pins at DC -----------------------------------------------
VGBP     gbp   vcmi  0
VGBN     gbn   vcmi  0
RRFP     rfp   0     50
RRFN     rfn   0     50

* ---- Receiver and loads --------------------------------------------------------------------
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0 gbp gbn vcmi        rx_analog_gb
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pd) v(biasok) v(outp) v(outn) i(vdd) i(v.xdut.vpair)
tran 2n 4u 0 2n
wrdata release.txt v(pd) v(biasok) v(outp) v(outn) i(vdd) i(v.xdut.vpair)
.endc
.end
