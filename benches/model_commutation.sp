AMPLE-RX model run: commutation against the LO difference, RST high
* ------------------------------------------------------------------------------------------
* model_commutation.sp   Quad commutation from a static LO sweep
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
VPD      pd    0     0
VRST     rst   0     {vdd}

* ---- LO difference about mid-supply, 50 ohm a side -----------------------------------------
* VLO is the difference as a fraction of the supply.
VLO      lodiff 0    dc 0
ELOP     lops  mid   lodiff 0 {vdd/2}
ELON     lons  mid   lodiff 0 {-vdd/2}
VMID     mid   0     {vdd/2}
RLOP     lops  lop   50
RLON     lons  lon   50

* ---- Small differential offset at the gate-bias pins, RF pins at DC ----------------------
VOFF     offset 0    dc 10m
EGBP     gbp   vcmi  offset 0  0.5
EGBN     gbn   vcmi  offset 0 -0.5
RRFP     rfp   0     50
RRFN     rfn   0     50

* ---- Receiver and loads --------------------------------------------------------------------
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0 gbp gbn vcmi        rx_analog_gb
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

* The sweep runs twice, at the offset and without it, so that the quad's own imbalance
* drops out of the difference.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(v.xdut.voutp) i(v.xdut.voutn)
dc VLO -1 1 0.02
wrdata commutation.txt i(v.xdut.voutp) i(v.xdut.voutn)
alter VOFF dc = 0
dc VLO -1 1 0.02
wrdata commutation_zero.txt i(v.xdut.voutp) i(v.xdut.voutn)
.endc
.end
