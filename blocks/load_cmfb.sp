* ------------------------------------------------------------------------------------------
* load_cmfb.sp   Wide-swing load, gain resistors and common-mode loop
* ------------------------------------------------------------------------------------------

.subckt load_cmfb OUTP OUTN CMA CMG VBN VBNC VCMO VBP RST PD VDD VSS

* Gain resistors, centre tap senses the common mode
XRLP     OUTP  CMS   VSS  rhigh  w=1u    l=52u    $ 74 kohm, half of RL; the output pole stays at 6 MHz or more with rhigh at wcs and -20 C
XRLN     OUTN  CMS   VSS  rhigh  w=1u    l=52u    $ 74 kohm

* Sink cascodes
XM17     OUTP  VBNC  SP    VSS  sg13_lv_nmos  w=12u   l=0.5u  ng=6   $ 14 uA at tt, low saturation voltage for swing
XM18     OUTN  VBNC  SN    VSS  sg13_lv_nmos  w=12u   l=0.5u  ng=6

* Fixed sinks, six fingers of VBN's unit, so that the controlled sinks carry half the
* current and the loop keeps its range against the folding sources' mismatch.
XM19     SP    VBN   VSS   VSS  sg13_lv_nmos  w=27u   l=8u    ng=6   $ 7.3 uA at tt
XM20     SN    VBN   VSS   VSS  sg13_lv_nmos  w=27u   l=8u    ng=6

* Controlled sinks, about 7 uA a side at typical. Their area keeps their share of the
* output offset small.
XM21     SP    CMG   VSS   VSS  sg13_lv_nmos  w=16u  l=4u    ng=4
XM22     SN    CMG   VSS   VSS  sg13_lv_nmos  w=16u  l=4u    ng=4

* Common-mode amplifier. VCMO reaches 0.53 V at 1.08 V and 85 C, so the input pair is PMOS
* with its body on its source and a long, narrow tail that needs under 0.1 V. Its high-impedance
* output drives the controlled sinks. CC runs from the sense node CMS to CMG and splits the poles
* like a Miller capacitor. CMS is the centre tap of RL, which a differential signal does not
* move, so CC does not load the outputs. With CC on the outputs the gain bench read 18.45 dB at
* slow (revision c06ae73); with CC here and RL of 2 x 65 um it read 20.69 dB (revision 02d76be),
* and with RL of 2 x 52 um the ifband bench puts the IF bandwidth at 6.16 MHz at slow and
* 8.54 MHz at tt.
XM23     CT    VBP   VDD   VDD  sg13_lv_pmos  w=0.3u l=4u            $ tail, about 0.1 uA at typical
XM24     CD    CMS   CT    CT   sg13_lv_pmos  w=16u  l=0.5u  ng=4   $ sense input; wide, so its Vsg leaves the tail room at slow_hot
XM25     CMA   VCMO  CT    CT   sg13_lv_pmos  w=16u  l=0.5u  ng=4   $ reference input
XM26     CD    CD    VSS   VSS  sg13_lv_nmos  w=1u   l=2u            $ load diode
XM27     CMA   CD    VSS   VSS  sg13_lv_nmos  w=1u   l=2u            $ load mirror, amplifier output
XCCP     CMS   CMG   cap_cmim  w=14u  l=14u        $ 200 fF, pole splitting
XCCN     CMS   CMG   cap_cmim  w=14u  l=14u

* Reset switch and power-down pull-downs
XM30     OUTP  RST   OUTN  VSS  sg13_lv_nmos  w=2u   l=0.13u         $ 1 kohm across 148 kohm
XM31     OUTP  PD    VSS   VSS  sg13_lv_nmos  w=0.5u l=0.13u
XM32     OUTN  PD    VSS   VSS  sg13_lv_nmos  w=0.5u l=0.13u
XM33     CMA   PD    VSS   VSS  sg13_lv_nmos  w=0.3u l=0.13u

* Wire loads
XCWS     CMS   VSS   cap_cmim  w=1.14u l=1.14u    $ wire load
XCWSP    SP    VSS   cap_cmim  w=1.14u l=1.14u    $ wire load
XCWSN    SN    VSS   cap_cmim  w=1.14u l=1.14u    $ wire load
XCWT     CT    VSS   cap_cmim  w=1.14u l=1.14u    $ wire load
XCWD     CD    VSS   cap_cmim  w=1.14u l=1.14u    $ wire load

.ends load_cmfb
