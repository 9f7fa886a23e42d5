* AMPLE-RX input-referred noise, an estimate from .noise with the LO static

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VPD      pd    0     0
VRST     rst   0     0

* LO static for the operating point, .noise and .ac (LOP low, LON high, so one switch of
* each pair conducts), and running for the conversion gain's transient
VLOP     lops  0     dc 0      pulse(0 {vdd} 0 125p 125p 1.125n 2.5n)
VLON     lons  0     dc {vdd}  pulse({vdd} 0 0 125p 125p 1.125n 2.5n)
RLOP     lops  lop   50
RLON     lons  lon   50

* ---- Differential RF source, noiseless so only the receiver is referred to the pins ---------
* The transient carries -40 dBm at LO + 2 MHz, as the gain bench does.
VIN      emf   0     dc 0 ac 1 sin(0 8.94m 402e6)
EP       rfps  0     emf 0  0.5
EN       rfns  0     emf 0 -0.5
RRFP     rfps  rfp   50  noisy=0
RRFN     rfns  rfn   50  noisy=0
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Receiver and loads --------------------------------------------------------------------
.include ../blocks/rx_analog.sp
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0        rx_analog
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

* The post script splits the output noise by instance path. The core's devices (transconductor,
* RG, folding sources, quad) are referred to the pins at 400 MHz, where their noise enters
* before the commutation. A static LO passes only the band at the RF, while the commutating
* quad also folds the image band and the bands at the LO's odd harmonics onto the IF, which
* multiplies a single-sideband signal's input noise density by pi/2. The band on either side
* of each odd harmonic k folds with a power weight of 4/(pi k)^2, which sums to 1 over all
* bands, against 4/pi^2 for the wanted band alone.
* The load side (common gate, load, CM loop, bias lines) is read at the IF of 2 MHz and
* referred through the conversion gain of a transient run as in the gain bench. The static
* estimate of that gain (2/pi of the static-LO gain from the pair's gates at the IF times the
* coupling's pin-to-gate transfer at 400 MHz) is printed beside it.
.control
set filetype=ascii

* signoff renames the extracted core's inner nets only where the path starts at the core's
* own instance, so the gate nodes' paths are kept in two parts.
set gate_p = xcore.xgm.gp
set gate_n = xcore.xgm.gn

* Core noise at the RF
noise v(outp,outn) VIN lin 3 399e6 401e6 1
setplot noise1
write noise_rf.raw
ac lin 3 399e6 401e6
let rf_gain_v = mag(v(outp,outn) / v(rfp,rfn))
let coupling_v = mag(v(xdut.$gate_p,xdut.$gate_n) / v(rfp,rfn))
let rf_gain = rf_gain_v[1]
let coupling = coupling_v[1]
echo "rf_gain = $&rf_gain" > noise_gains.txt
echo "coupling = $&coupling" >> noise_gains.txt
set coupling_text = "$&coupling"

* Load-side noise at the IF
noise v(outp,outn) VIN lin 3 1.99e6 2.01e6 1
setplot noise3
write noise_if.raw
ac lin 3 1.99e6 2.01e6
let if_gain_v = mag(v(outp,outn) / v(xdut.$gate_p,xdut.$gate_n))
let if_gain = if_gain_v[1]
let conv_gain_static = 2 / pi * $coupling_text * if_gain
let conv_gain_static_db = 20 * log10(conv_gain_static)
echo "conv_gain_static_db = $&conv_gain_static_db"
let folding = pi / 2
echo "folding = $&folding" >> noise_gains.txt

* Conversion gain, LO running: 0.15 us of settling and one IF period, as in the gain bench
tran 10p 0.65u 0 40p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata noise_gain.txt v(rfp) v(rfn) v(outp) v(outn)
.endc
.end
