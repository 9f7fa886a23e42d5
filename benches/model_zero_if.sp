AMPLE-RX model run: whole path at zero IF, RST low, LO running
* ------------------------------------------------------------------------------------------
* model_zero_if.sp   Compression of the commuted path with the LO running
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
VRST     rst   0     0

* ---- LO, 400 MHz square, 100 ps 10-90 % edges, as in the two-tone bench -------------------
VLOP     lops  0     pulse(0 {vdd} 0 125p 125p 1.125n 2.5n)
VLON     lons  0     pulse({vdd} 0 0 125p 125p 1.125n 2.5n)
RLOP     lops  lop   50
RLON     lons  lon   50

* ---- Tone at the LO frequency, stepped in amplitude and phase -----------------------------
* The differential pin voltage is A cos(w t + phase), built from the in-phase and quadrature
* envelopes at icos and isin (volts). After 10 ns with the LO alone, six 50 ns steps hold
* a1 and then a2 at phases of 0, 120 and 240 degrees; a sum over the three phases cancels
* the offset and the LO's third harmonic. Each envelope moves within 1 ns.
.param first=10n step=50n ramp=1n a1=4m a2=13m root=0.8660254
.param t1={first} t2={first+step} t3={first+2*step} t4={first+3*step} t5={first+4*step}
.param t6={first+5*step} stop={first+6*step}
VICOS    icos  0     pwl(0 0 {t1} 0 {t1+ramp} {a1} {t2} {a1} {t2+ramp} {-a1/2} {t4} {-a1/2}
+                      {t4+ramp} {a2} {t5} {a2} {t5+ramp} {-a2/2} {stop} {-a2/2})
VISIN    isin  0     pwl(0 0 {t2} 0 {t2+ramp} {a1*root} {t3} {a1*root}
+                      {t3+ramp} {-a1*root} {t4} {-a1*root} {t4+ramp} 0 {t5} 0
+                      {t5+ramp} {a2*root} {t6} {a2*root} {t6+ramp} {-a2*root} {stop} {-a2*root})
BRFP     rfp   0     v = 0.5 * (v(icos) * cos(2 * pi * 400e6 * time)
+                                - v(isin) * sin(2 * pi * 400e6 * time))
BRFN     rfn   0     v = -0.5 * (v(icos) * cos(2 * pi * 400e6 * time)
+                                 - v(isin) * sin(2 * pi * 400e6 * time))

* ---- Gate-bias pins on VCMI ----------------------------------------------------------------
VGBP     gbp   vcmi  0
VGBN     gbn   vcmi  0

* ---- Receiver, without the bench's limiter load --------------------------------------------
* The outputs carry only their own capacitance, so that they settle within each step.
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0 gbp gbn vcmi        rx_analog_gb
CLB      biasok 0    50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(icos) v(isin) v(outp) v(outn)
tran 10p 310n 0 50p
wrdata zero_if.txt v(icos) v(isin) v(outp) v(outn)
.endc
.end
