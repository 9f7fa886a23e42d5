* AMPLE-RX IF bandwidth, AC from the pair's gates to the outputs, LO static

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VPD      pd    0     0
VRST     rst   0     0

* LO held static: LOP low, LON high, so one switch of each pair conducts
VLOP     lops  0     0
RLOP     lops  lop   50
RLON     vdd   lon   50

* ---- Differential RF source, 50 ohm a side, pad capacitance ---------------------------------
VIN      emf   0     dc 0 ac 1
EP       rfps  0     emf 0  0.5
EN       rfns  0     emf 0 -0.5
RRFP     rfps  rfp   50
RRFN     rfns  rfn   50
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Receiver and loads --------------------------------------------------------------------
.include ../blocks/rx_analog.sp
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0        rx_analog
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

* The path's response is taken from the pair's gates, after the coupling, so that the
* coupling's high-pass near 2 MHz divides out and only the IF side's poles remain. With the
* LO static the quad passes the baseband straight through, as it does the IF when running.
.control
set gate_p = xcore.xgm.gp
set gate_n = xcore.xgm.gn
ac dec 40 0.1e6 100e6
let gate = v(xdut.$gate_p) - v(xdut.$gate_n)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata if_band.txt gate out
.endc
.end
