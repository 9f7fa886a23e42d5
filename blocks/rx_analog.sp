* ------------------------------------------------------------------------------------------
* rx_analog.sp   Receiver signal path with its bias
* ------------------------------------------------------------------------------------------

* The blocks below the core; a sign-off configuration that lists them supplies its own copies.
.include cg_stage.sp
.include load_cmfb.sp
.include bias.sp

.subckt rx_analog RFP RFN LOP LON OUTP OUTN RST PD BIASOK VDD VSS

Xcore    RFP RFN VCMI VCMI LOP LON IFP IFN VCAS VTAIL VBP VDD VSS          rx_core
Xcg      IFP IFN OUTP OUTN VBCG VDD                                        cg_stage
Xload    OUTP OUTN CMFB CMFB VBN VBNC VCMO VBP RST PD VDD VSS              load_cmfb
Xbias    PD VTAIL VCAS VCMI VCMI VBP VBCG VBN VBNC VCMO BIASOK VDD VSS     bias

* Wire loads
XCWIP    IFP   VSS   cap_cmim  w=1.6u  l=1.6u     $ wire load, core to common gate
XCWIN    IFN   VSS   cap_cmim  w=1.6u  l=1.6u     $ wire load
XCWOP    OUTP  VSS   cap_cmim  w=2.5u  l=2.5u     $ wire load, output routing
XCWON    OUTN  VSS   cap_cmim  w=2.5u  l=2.5u     $ wire load
XCWCM    CMFB  VSS   cap_cmim  w=1.14u l=1.14u    $ wire load

.ends rx_analog
