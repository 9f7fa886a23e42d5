* AMPLE-RX output offset, LO running, RF source at zero EMF

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VPD      pds   0     0
RPD      pds   pd    50
VRST     rsts  0     0
RRST     rsts  rst   50

* ---- LO ------------------------------------------------------------------------------------
VLOP     lops  0     pulse(0 {vdd} 0 125p 125p 1.125n 2.5n)
VLON     lons  0     pulse({vdd} 0 0 125p 125p 1.125n 2.5n)
RLOP     lops  lop   50
RLON     lons  lon   50

* ---- RF source at zero EMF -------------------------------------------------------------------
RRFP     rfp   0     50
RRFN     rfn   0     50
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Receiver and loads --------------------------------------------------------------------
.include ../blocks/rx_analog.sp
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0        rx_analog
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

* ---- Saved vectors -------------------------------------------------------------------------
.save v(outp) v(outn) v(xdut.vcmo)
+ @n.xdut.xload.xm17.nsg13_lv_nmos[vds]
+ @n.xdut.xload.xm17.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm18.nsg13_lv_nmos[vds]
+ @n.xdut.xload.xm18.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm19.nsg13_lv_nmos[vds]
+ @n.xdut.xload.xm19.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm20.nsg13_lv_nmos[vds]
+ @n.xdut.xload.xm20.nsg13_lv_nmos[vdss]

* Means over 40 whole LO periods, after ten output time constants. The sink stack margin is
* the least Vds - Vdsat of the sink cascodes and fixed sinks at the end of the window. A
* measure that cannot run leaves its vector undefined, and the line that uses it stops the run.
* An 80 ps largest step moves the offsets by under 0.05 mV and the margins by under 0.03 mV
* against 40 ps (two samples at tt and at fast_cold).
.tran 20p 0.4u 0 80p

.control
run
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran out_offset_v avg difference     from=0.3u to=0.4u
meas tran out_cm_v     avg common         from=0.3u to=0.4u
meas tran vcmo_v       avg v(xdut.vcmo)   from=0.3u to=0.4u
let out_offset_mv = out_offset_v * 1000
let cm_error_mv = (out_cm_v - vcmo_v) * 1000
echo "out_offset_mv = $&out_offset_mv"
echo "cm_error_mv = $&cm_error_mv"

meas tran vds_xm17  find @n.xdut.xload.xm17.nsg13_lv_nmos[vds]  at=0.4u
meas tran vdss_xm17 find @n.xdut.xload.xm17.nsg13_lv_nmos[vdss] at=0.4u
meas tran vds_xm18  find @n.xdut.xload.xm18.nsg13_lv_nmos[vds]  at=0.4u
meas tran vdss_xm18 find @n.xdut.xload.xm18.nsg13_lv_nmos[vdss] at=0.4u
meas tran vds_xm19  find @n.xdut.xload.xm19.nsg13_lv_nmos[vds]  at=0.4u
meas tran vdss_xm19 find @n.xdut.xload.xm19.nsg13_lv_nmos[vdss] at=0.4u
meas tran vds_xm20  find @n.xdut.xload.xm20.nsg13_lv_nmos[vds]  at=0.4u
meas tran vdss_xm20 find @n.xdut.xload.xm20.nsg13_lv_nmos[vdss] at=0.4u
let stack_margin_mv = vds_xm17 - vdss_xm17
if vds_xm18 - vdss_xm18 < stack_margin_mv
  let stack_margin_mv = vds_xm18 - vdss_xm18
end
if vds_xm19 - vdss_xm19 < stack_margin_mv
  let stack_margin_mv = vds_xm19 - vdss_xm19
end
if vds_xm20 - vdss_xm20 < stack_margin_mv
  let stack_margin_mv = vds_xm20 - vdss_xm20
end
let stack_margin_mv = stack_margin_mv * 1000
echo "stack_margin_mv = $&stack_margin_mv"
.endc
.end
