* AMPLE-RX conversion gain, RF -40 dBm at LO + 2 MHz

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

* ---- RF source, 8.94 mV differential EMF, 50 ohm a side, pad capacitance -------------------
VRFP     rfps  0     sin(0 4.47m 402e6)
VRFN     rfns  0     sin(0 -4.47m 402e6)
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

* A 40 ps largest step reads the gain about 0.03 dB low (21.665, 21.689 and 21.695 dB at tt
* for 40, 20 and 10 ps), and the window from 0.3 us reads 0.002 dB above the one from 0.5 us.
* The record is 0.15 us of settling and one IF period: over the 15 gain records of the sign-off
* run of revision 4fc4b50 (five corners and ten samples at slow), the window from 0.15 us to
* 0.65 us read within 0.0012 dB of the one from 0.3 us to 0.8 us. reltol=1e-3 in this deck
* alone takes 10 % fewer steps and 19 % less time; it read 19.9358 dB against 19.9333 dB at
* tt over the same window. The wake and offset decks set it too; the others keep 1e-4.
.options reltol=1e-3
.control
tran 10p 0.65u 0 40p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata gain.txt v(rfp) v(rfn) v(outp) v(outn)

* Supply current over the post script's gain window
meas tran supply_a avg i(vdd) from=0.15u to=0.65u
let supply_ua = -supply_a * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
