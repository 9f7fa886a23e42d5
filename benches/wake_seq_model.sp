* AMPLE-RX wake-up sequencer RTL around the receiver model, four PD releases
* ------------------------------------------------------------------------------------------
* wake_seq_model.sp   Sequencer under d_cosim driving the Verilog-A receiver
* ------------------------------------------------------------------------------------------

* The logic bench completes this deck with the corner's header, the kit's cells, the model
* card from the parameter runs and the d_cosim wrapper, and replaces $ROOT.

* ---- Supply ----------------------------------------------------------------------------------
VDD      vdd   0     {vdd}

* ---- PD schedule ---------------------------------------------------------------------------
* Releases at 0.5 us (on a rising clock edge), 4.5625 us (a quarter period later), 8.625 us
* (on a falling edge, with a 60 ns pulse during the count at 9.6 us) and 13.499 us (1 ns
* before a rising edge). Each release leaves READY 3 us to rise, after which the clock stops
* and PD rises with the clock stopped.
VPD      pds   0     pwl(0 {vdd}
+                        0.5u {vdd}     0.501u 0
+                        4.0u 0         4.001u {vdd}
+                        4.5625u {vdd}  4.5635u 0
+                        8.0u 0         8.001u {vdd}
+                        8.625u {vdd}   8.626u 0
+                        9.6u 0         9.601u {vdd}
+                        9.66u {vdd}    9.661u 0
+                        13.0u 0        13.001u {vdd}
+                        13.499u {vdd}  13.5u 0)
RPD      pds   pd    50

* ---- Clock, 4 MHz, stopped once READY is high ------------------------------------------------
* The enable changes only in the clock's low phase, so no runt pulse reaches the sequencer.
VCLKRAW  clkraw 0    pulse(0 {vdd} 0 1.25n 1.25n 123.75n 250n)
VCLKEN   clken  0    pwl(0 1
+                        3.69u 1    3.691u 0     4.19u 0    4.191u 1
+                        7.69u 1    7.691u 0     8.19u 0    8.191u 1
+                        12.69u 1   12.691u 0    13.19u 0   13.191u 1
+                        16.69u 1   16.691u 0)
BCLK     clks   0    v=v(clkraw)*v(clken)
RCLK     clks   clk  50

* ---- LO, 400 MHz square, 100 ps 10-90 % edges --------------------------------------------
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

* ---- Receiver model and sequencer ----------------------------------------------------------
Nrx      rfp rfn lop lon outp outn rst pd biasok vdd 0         rxmodel
Xseq     clk pd biasok rst ready vdd 0                         wake_seq
CLP      outp  0     200f
CLN      outn  0     200f
CLR      ready 0     50f

* The model is compiled by 'make model'.
.control
pre_osdi $ROOT/build/model/ample_rx.osdi
tran 20p 19u 0 40p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sequence.txt v(pd) v(biasok) v(ready) v(clk) v(rfp) v(rfn) v(outp) v(outn)
.endc
.end
