AMPLE-RX model run: output load from injected currents, LO static
* ------------------------------------------------------------------------------------------
* model_load.sp   Differential load, pole and common mode at the outputs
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
VDD      vdd   0     {vdd}
* PD follows the supply with a gain of 0, raised to 1 for the power-down point
EPD      pd    0     vdd 0  0
VRST     rst   0     0

* LO held static: LOP low, LON high
VLOP     lops  0     0
RLOP     lops  lop   50
RLON     vdd   lon   50

* ---- Gate-bias pins on VCMI, RF pins at DC ------------------------------------------------
VGBP     gbp   vcmi  0
VGBN     gbn   vcmi  0
RRFP     rfp   0     50
RRFN     rfn   0     50

* ---- Differential and common-mode currents into the outputs -------------------------------
* IDIFF holds the differential current in uA: it flows into OUTP and out of OUTN.
VDIFF    idiff 0     dc 0
GDP      0     outp  idiff 0  1u
GDN      outn  0     idiff 0  1u
IACP     0     outp  dc 0 ac 0.5
IACN     outn  0     dc 0 ac 0.5
ICMP     0     outp  dc 0 ac 0
ICMN     0     outn  dc 0 ac 0

* ---- Receiver, without the bench's limiter load -------------------------------------------
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0 gbp gbn vcmi        rx_analog_gb
CLB      biasok 0    50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn)
dc VDIFF -2.4 2.4 0.05
wrdata load_dc.txt v(outp) v(outn)
ac dec 10 100e3 100e6
wrdata load_ac.txt v(outp) v(outn)
alter IACP acmag = 0
alter IACN acmag = 0
alter ICMP acmag = 0.5
alter ICMN acmag = 0.5
ac lin 1 10e3 10e3
wrdata load_cm.txt v(outp) v(outn)
alter EPD gain = 1
alter VDIFF dc = 1
op
let injected = 1e-6
let outp_pd = v(outp)
let outn_pd = v(outn)
echo "powerdown_point $&injected $&outp_pd $&outn_pd"
.endc
.end
