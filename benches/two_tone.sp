* AMPLE-RX two-tone intermodulation, -50 dBm a tone at LO + 1.0 MHz and LO + 1.25 MHz
* ------------------------------------------------------------------------------------------
* two_tone.sp   Two-tone IIP3 of the transistor receiver
* ------------------------------------------------------------------------------------------

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VPD      pds   0     0
RPD      pds   pd    50
VRST     rsts  0     0
RRST     rsts  rst   50

* ---- LO, 400 MHz square, 100 ps 10-90 % edges --------------------------------------------
VLOP     lops  0     pulse(0 {vdd} 0 125p 125p 1.125n 2.5n)
VLON     lons  0     pulse({vdd} 0 0 125p 125p 1.125n 2.5n)
RLOP     lops  lop   50
RLON     lons  lon   50

* ---- Two RF tones, 2.83 mV differential EMF each, 50 ohm a side, pad capacitance ----------
VRFP1    rfps  rfpm  sin(0  1.4142m 401e6)
VRFP2    rfpm  0     sin(0  1.4142m 401.25e6)
VRFN1    rfns  rfnm  sin(0 -1.4142m 401e6)
VRFN2    rfnm  0     sin(0 -1.4142m 401.25e6)
RRFP     rfps  rfp   50
RRFN     rfns  rfn   50
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Receiver and limiter load -------------------------------------------------------------
.include ../blocks/rx_analog.sp
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0        rx_analog
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

* The record holds one whole period of the 250 kHz spacing after 0.5 us of settling.
.control
tran 10p 4.5u 0 20p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata two_tone.txt v(rfp) v(rfn) v(outp) v(outn)
.endc
.end
