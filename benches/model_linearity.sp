AMPLE-RX model run: transfer against a gate-bias offset, RST high, LO static
* ------------------------------------------------------------------------------------------
* model_linearity.sp   Pair transfer and folding-node division at DC offsets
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

* LO held static: LOP low, LON high
VLOP     lops  0     0
RLOP     lops  lop   50
RLON     vdd   lon   50

* ---- Differential offset between the gate-bias pins, AC drive at the RF pins -------------
VOFF     offset 0    dc 0
EGBP     gbp   vcmi  offset 0  0.5
EGBN     gbn   vcmi  offset 0 -0.5
VRFP     rfp   0     dc 0 ac 0.5
VRFN     rfn   0     dc 0 ac 0.5 180

* ---- Receiver and loads --------------------------------------------------------------------
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0 gbp gbn vcmi        rx_analog_gb
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

* The transfer is the DC sweep of the output currents, which close through the reset
* switch. The division is the quad current at the LO frequency over that at a tenth of it,
* where the folding node's capacitance takes nothing; both come from the RF pins at each
* DC offset. The pin current at the LO frequency gives the RF pins' admittance.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(offset) v(outp) v(outn) i(vrfp) i(v.xdut.voutp) i(v.xdut.voutn) i(v.xdut.vifp) i(v.xdut.vifn)
dc VOFF -60m 60m 2m
wrdata transfer.txt i(v.xdut.voutp) i(v.xdut.voutn) i(v.xdut.vifp) i(v.xdut.vifn) v(outp) v(outn)
destroy all
let offset = -60m
while offset < 61m
  alter VOFF dc = offset
  ac lin 3 40e6 400e6
  let quad = i(v.xdut.vifp) - i(v.xdut.vifn)
  let low_re = real(quad[0])
  let low_im = imag(quad[0])
  let high_re = real(quad[2])
  let high_im = imag(quad[2])
  echo "division_point $&const.offset $&low_re $&low_im $&high_re $&high_im"
  let pin_re = real(i(vrfp)[2])
  let pin_im = imag(i(vrfp)[2])
  echo "pin_current $&const.offset $&pin_re $&pin_im"
  destroy all
  let offset = offset + 10m
end
.endc
.end
