* AMPLE-RX active power, outputs released, sequencer as gates on its own supply

* ---- Supplies and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VDDSEQ   vseq  0     {vdd}
VPD      pds   0     0
RPD      pds   pd    50
VRST     rsts  0     0
RRST     rsts  rst   50
VCLK     clks  0     pulse(0 {vdd} 0 1.25n 1.25n 123.75n 250n)
RCLK     clks  clk   50
VOK      oks   0     {vdd}
ROK      oks   biasok_seq 50

* ---- LO ------------------------------------------------------------------------------------
VLOP     lops  0     pulse(0 {vdd} 0 125p 125p 1.125n 2.5n)
VLON     lons  0     pulse({vdd} 0 0 125p 125p 1.125n 2.5n)
RLOP     lops  lop   50
RLON     lons  lon   50

* ---- RF source, -40 dBm at LO + 2 MHz -----------------------------------------------------
VRFP     rfps  0     sin(0 4.47m 402e6)
VRFN     rfns  0     sin(0 -4.47m 402e6)
RRFP     rfps  rfp   50
RRFN     rfns  rfn   50
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Receiver, released, and the sequencer clocked beside it ------------------------------
.include ../blocks/rx_analog.sp
.include ../build/wake_seq/wake_seq_gates.sp
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0        rx_analog
Xseq     clk pd biasok_seq rst_seq ready_seq vseq 0           wake_seq
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f
CLS      rst_seq 0   20f
CLR      ready_seq 0 50f

* One IF period after 0.15 us of settling. The sequencer counts during this window, which
* switches more than its idle READY-high state, so its share is an upper estimate. At tt the
* window from 0.15 us read 91.371 uW against 91.362 uW from 0.3 us to 0.8 us (revision 4fc4b50).
.tran 20p 0.65u 0 40p
.meas tran analog_current avg i(VDD) from=0.15u to=0.65u
.meas tran logic_current avg i(VDDSEQ) from=0.15u to=0.65u
.meas tran active_power_uw param='-(analog_current+logic_current)*vdd*1e6'
.end
