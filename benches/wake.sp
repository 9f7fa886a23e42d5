* AMPLE-RX wake-up from power-down, whole macro with the sequencer RTL

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VPD      pds   0     pwl(0 {vdd} 0.5u {vdd} 0.50125u 0)
RPD      pds   pd    50
VCLK     clks  0     pulse(0 {vdd} 0 1.25n 1.25n 123.75n 250n)
RCLK     clks  clk   50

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

* ---- Macro and loads -----------------------------------------------------------------------
.include ../blocks/rx_analog.sp
.include ../blocks/ample_rx.sp
.include wake_seq_cosim.sp
Xdut     rfp rfn lop lon pd clk outp outn ready vdd 0             ample_rx
CLP      outp  0     200f
CLN      outn  0     200f
CLR      ready 0     50f

* The record ends 3.5 us after PD falls, so a READY at the 3 us limit still leaves one IF
* period after it, and the settled window is the record's last IF period. In the 6 us records of
* revision 489adfb the tone at READY was within 0.02 dB of its amplitude between 5 us and 6 us
* at all five corners.
* reltol=1e-3 in this deck alone takes 25 % fewer steps: at tt it read a wake time of
* 2.00281 us, a tone error of 0.0002 dB and a settled gain of 19.9399 dB against 2.00284 us,
* 0.0002 dB and 19.9364 dB at the configuration's 1e-4 (revision 4fc4b50). A 60 ps largest
* step takes another 26 % fewer steps and reads the settled gain 0.042 dB low (19.8975 dB),
* the wake time and the tone error as before; 80 ps read it 0.094 dB low.
.options reltol=1e-3
.control
tran 20p 4u 0 60p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.txt v(pd) v(ready) v(rfp) v(rfn) v(outp) v(outn)
.endc
.end
