AMPLE-RX supply ramp of the whole macro, PD low, sequencer as gates
* ------------------------------------------------------------------------------------------
* supply_ramp.sp   Whole-macro supply ramp against READY
* ------------------------------------------------------------------------------------------

.param tramp=100u tsettle=8u tmax=10n
.csparam tstop_run={tramp+tsettle}
.csparam tmax_run={tmax}

* ---- Macro with the pair's tail current on its own pin ------------------------------------
* Same wiring as rx_analog and ample_rx, except that rx_core's VSS pin returns through Vpair,
* whose current is the input pair's tail current.
.subckt rx_analog_tap RFP RFN LOP LON OUTP OUTN RST PD BIASOK VDD VSS
Xcore    RFP RFN VCMI VCMI LOP LON IFP IFN VCAS VTAIL VBP VDD VSSC          rx_core
Xcg      IFP IFN OUTP OUTN VBCG VDD                                        cg_stage
Xload    OUTP OUTN CMFB CMFB VBN VBNC VCMO VBP RST PD VDD VSS              load_cmfb
Xbias    PD VTAIL VCAS VCMI VCMI VBP VBCG VBN VBNC VCMO BIASOK VDD VSS     bias
XCWIP    IFP   VSS   cap_cmim  w=1.6u  l=1.6u
XCWIN    IFN   VSS   cap_cmim  w=1.6u  l=1.6u
XCWOP    OUTP  VSS   cap_cmim  w=2.5u  l=2.5u
XCWON    OUTN  VSS   cap_cmim  w=2.5u  l=2.5u
XCWCM    CMFB  VSS   cap_cmim  w=1.14u l=1.14u
Vpair    VSSC  VSS   0
.ends rx_analog_tap

.subckt ample_rx_tap RFP RFN LOP LON PD CLK OUTP OUTN READY VDD VSS
Xrx      RFP RFN LOP LON OUTP OUTN RST PD BIASOK VDD VSS                   rx_analog_tap
Xseq     CLK PD BIASOK RST READY VDD VSS                                   wake_seq
.ends ample_rx_tap

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     pwl(0 0 {tramp} {vdd})
VPD      pds   0     0
RPD      pds   pd    50
CPADPD   pd    0     1p                  $ pad and ESD; 200 fF still stopped the 1 us ramp at slow_hot

* The clock comes from a domain that is already up, so it swings to the final supply.
VCLK     clks  0     pulse(0 {vdd} 0 1n 1n 124n 250n)
RCLK     clks  clk   50

* LO held static
VLOP     lops  0     0
RLOP     lops  lop   50
RLON     vdd   lon   50

* RF source at zero EMF
RRFP     rfp   0     50
RRFN     rfn   0     50
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Macro and loads -----------------------------------------------------------------------
.include ../blocks/rx_analog.sp
.include ../build/wake_seq/wake_seq_gates.sp
Xdut     rfp rfn lop lon pd clk outp outn ready vdd 0             ample_rx_tap
CLP      outp  0     200f
CLN      outn  0     200f
CLR      ready 0     50f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=7
save time v(vdd) v(pd) v(xdut.biasok) v(ready) i(v.xdut.xrx.vpair)
tran $&tmax_run $&tstop_run 0 $&tmax_run
let points = length(time)
let last = points - 1
let ramp_end_s = time[last]
echo "ramp_points = $&points"
echo "ramp_end_s = $&ramp_end_s"
wrdata supply_ramp.txt v(vdd) v(pd) v(xdut.biasok) v(ready) i(v.xdut.xrx.vpair)
.endc
.end
