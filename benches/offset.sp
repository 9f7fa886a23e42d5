* AMPLE-RX output offset, active power and stack margins, LO running, RF source at zero EMF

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

* ---- Shadows of the core's signal devices ----------------------------------------------------
* The extracted core's devices lose their names, so each signal device of the core has a
* shadow here with the same finger width and length and four times its fingers, whose
* terminals follow the real nodes through unity controlled sources. The shadows draw nothing
* from the receiver or its supply, and their own mismatch is half the real device's. On the
* schematic core the shadows' margins equal the real devices' at tt nominal, and came within
* 2.0 mV for the pair, 0.5 mV for the tail and folding sources and 3.2 mV for the cascodes
* over two mismatch samples at tt and slow_hot.
* The transconductor's inner nets are xgm.dp in the schematic and xgm_dp in the extraction.
* Each tap sums both names, and the absent one is held at 0 V by 1 Tohm, which takes about
* 1 pA from the real one.
BSDP     sh_dp    0  v = v(xdut.xcore.xgm.dp)   + v(xdut.xcore.xgm_dp)
BSDN     sh_dn    0  v = v(xdut.xcore.xgm.dn)   + v(xdut.xcore.xgm_dn)
BSGP     sh_gp    0  v = v(xdut.xcore.xgm.gp)   + v(xdut.xcore.xgm_gp)
BSGN     sh_gn    0  v = v(xdut.xcore.xgm.gn)   + v(xdut.xcore.xgm_gn)
BSTL     sh_tail  0  v = v(xdut.xcore.xgm.tail) + v(xdut.xcore.xgm_tail)
RTDP1    xdut.xcore.xgm.dp    0  1e12
RTDP2    xdut.xcore.xgm_dp    0  1e12
RTDN1    xdut.xcore.xgm.dn    0  1e12
RTDN2    xdut.xcore.xgm_dn    0  1e12
RTGP1    xdut.xcore.xgm.gp    0  1e12
RTGP2    xdut.xcore.xgm_gp    0  1e12
RTGN1    xdut.xcore.xgm.gn    0  1e12
RTGN2    xdut.xcore.xgm_gn    0  1e12
RTTL1    xdut.xcore.xgm.tail  0  1e12
RTTL2    xdut.xcore.xgm_tail  0  1e12
ESFP     sh_fp    0  xdut.xcore.fp  0  1
ESFN     sh_fn    0  xdut.xcore.fn  0  1
ESCS     sh_vcas  0  xdut.vcas      0  1
ESVT     sh_vtail 0  xdut.vtail     0  1
ESBP     sh_vbp   0  xdut.vbp       0  1
ESDD     sh_vdd   0  vdd            0  1
XSM1     sh_dp  sh_gp    sh_tail  0       sg13_lv_nmos  w=32u   l=0.25u  ng=32  $ pair M1
XSM2     sh_dn  sh_gn    sh_tail  0       sg13_lv_nmos  w=32u   l=0.25u  ng=32  $ pair M2
XSM3     sh_fn  sh_vcas  sh_dp    0       sg13_lv_nmos  w=16u   l=0.25u  ng=8   $ cascode M3
XSM4     sh_fp  sh_vcas  sh_dn    0       sg13_lv_nmos  w=16u   l=0.25u  ng=8   $ cascode M4
XSM0     sh_tail sh_vtail 0       0       sg13_lv_nmos  w=80u   l=1u     ng=64  $ tail M0
XSM5     sh_fp  sh_vbp   sh_vdd   sh_vdd  sg13_lv_pmos  w=111u  l=1u     ng=60  $ folding source M5
XSM6     sh_fn  sh_vbp   sh_vdd   sh_vdd  sg13_lv_pmos  w=111u  l=1u     ng=60  $ folding source M6

* ---- Saved vectors -------------------------------------------------------------------------
.save v(outp) v(outn) v(vdd) v(xdut.vcmo) i(vdd)
+ @n.xsm0.nsg13_lv_nmos[vds]           @n.xsm0.nsg13_lv_nmos[vdss]
+ @n.xsm1.nsg13_lv_nmos[vds]           @n.xsm1.nsg13_lv_nmos[vdss]
+ @n.xsm2.nsg13_lv_nmos[vds]           @n.xsm2.nsg13_lv_nmos[vdss]
+ @n.xsm3.nsg13_lv_nmos[vds]           @n.xsm3.nsg13_lv_nmos[vdss]
+ @n.xsm4.nsg13_lv_nmos[vds]           @n.xsm4.nsg13_lv_nmos[vdss]
+ @n.xsm5.nsg13_lv_pmos[vds]           @n.xsm5.nsg13_lv_pmos[vdss]
+ @n.xsm6.nsg13_lv_pmos[vds]           @n.xsm6.nsg13_lv_pmos[vdss]
+ @n.xdut.xcg.xm15.nsg13_lv_pmos[vds]  @n.xdut.xcg.xm15.nsg13_lv_pmos[vdss]
+ @n.xdut.xcg.xm16.nsg13_lv_pmos[vds]  @n.xdut.xcg.xm16.nsg13_lv_pmos[vdss]
+ @n.xdut.xload.xm21.nsg13_lv_nmos[vds] @n.xdut.xload.xm21.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm22.nsg13_lv_nmos[vds] @n.xdut.xload.xm22.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm23.nsg13_lv_pmos[vds] @n.xdut.xload.xm23.nsg13_lv_pmos[vdss]
+ @n.xdut.xload.xm17.nsg13_lv_nmos[vds]
+ @n.xdut.xload.xm17.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm18.nsg13_lv_nmos[vds]
+ @n.xdut.xload.xm18.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm19.nsg13_lv_nmos[vds]
+ @n.xdut.xload.xm19.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm20.nsg13_lv_nmos[vds]
+ @n.xdut.xload.xm20.nsg13_lv_nmos[vdss]

* Means over 20 whole LO periods, after 0.15 us of settling. The sink stack margin is
* the least Vds - Vdsat of the sink cascodes and fixed sinks at the end of the window. A
* measure that cannot run leaves its vector undefined, and the line that uses it stops the run.
* A 160 ps largest step moves the offset by 0.03 mV at tt and 0.10 mV at fast_cold, the
* margins by under 0.03 mV and the power by 0.02 uW against 80 ps (nominal runs at revision
* 41a2184), and 80 ps moved them as little against 40 ps.
* In one sample at each of tt, slow, slow_hot and fast_cold (revision 4fc4b50), the window
* from 0.15 us to 0.2 us read the offset within 0.04 mV, the margins within 0.23 mV and the
* power within 0.02 uW of the one from 0.3 us to 0.4 us; the signal margin at slow_hot still
* falls by about 0.1 mV a tenth of a microsecond, so the short record reads it 0.23 mV high.
* reltol=1e-3 in this deck alone takes 37 % less time and moved the offsets by 0.10 to 0.26 mV,
* the margins by under 0.14 mV and the power by under 0.13 uW in the same samples, against a
* sigma limit of 15 mV and margins judged at 25 mV. The record runs 1 ns past the window, so
* that a value at 0.2 us exists.
.options reltol=1e-3
.tran 20p 0.201u 0 160p

.control
run
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran out_offset_v avg difference     from=0.15u to=0.2u
meas tran out_cm_v     avg common         from=0.15u to=0.2u
meas tran vcmo_v       avg v(xdut.vcmo)   from=0.15u to=0.2u
let out_offset_mv = out_offset_v * 1000
let cm_error_mv = (out_cm_v - vcmo_v) * 1000
echo "out_offset_mv = $&out_offset_mv"
echo "cm_error_mv = $&cm_error_mv"

meas tran vds_xm17  find @n.xdut.xload.xm17.nsg13_lv_nmos[vds]  at=0.2u
meas tran vdss_xm17 find @n.xdut.xload.xm17.nsg13_lv_nmos[vdss] at=0.2u
meas tran vds_xm18  find @n.xdut.xload.xm18.nsg13_lv_nmos[vds]  at=0.2u
meas tran vdss_xm18 find @n.xdut.xload.xm18.nsg13_lv_nmos[vdss] at=0.2u
meas tran vds_xm19  find @n.xdut.xload.xm19.nsg13_lv_nmos[vds]  at=0.2u
meas tran vdss_xm19 find @n.xdut.xload.xm19.nsg13_lv_nmos[vdss] at=0.2u
meas tran vds_xm20  find @n.xdut.xload.xm20.nsg13_lv_nmos[vds]  at=0.2u
meas tran vdss_xm20 find @n.xdut.xload.xm20.nsg13_lv_nmos[vdss] at=0.2u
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

* Signal devices' margins, each a mean over the 40 whole LO periods of the window, since the
* quad moves the folding and common-gate nodes at the LO. The margin is unset before each
* measure, so a measure that fails stops the run instead of keeping the last device's value.
set devices = ( n.xsm1.nsg13_lv_nmos n.xsm2.nsg13_lv_nmos n.xsm3.nsg13_lv_nmos
+ n.xsm4.nsg13_lv_nmos n.xsm0.nsg13_lv_nmos n.xsm5.nsg13_lv_pmos n.xsm6.nsg13_lv_pmos
+ n.xdut.xcg.xm15.nsg13_lv_pmos n.xdut.xcg.xm16.nsg13_lv_pmos
+ n.xdut.xload.xm17.nsg13_lv_nmos n.xdut.xload.xm18.nsg13_lv_nmos
+ n.xdut.xload.xm19.nsg13_lv_nmos n.xdut.xload.xm20.nsg13_lv_nmos
+ n.xdut.xload.xm21.nsg13_lv_nmos n.xdut.xload.xm22.nsg13_lv_nmos
+ n.xdut.xload.xm23.nsg13_lv_pmos )
let signal_margin = 10
let measured = 0
foreach device $devices
  let margin = @{$device}[vds] - @{$device}[vdss]
  unlet device_margin
  meas tran device_margin avg margin from=0.15u to=0.2u
  let measured = measured + 1
  if device_margin < signal_margin
    let signal_margin = device_margin
    set least = $device
  end
end
if measured = 16
  let signal_margin_mv = signal_margin * 1000
  echo "signal_margin_mv = $&signal_margin_mv"
  echo "least margin in $least"
end

* Active power: the receiver over the offset window, RF at zero EMF, plus the sequencer's
* 0.62 uW at tt. The sequencer's gate netlist clocked in this deck read 0.626 uW over one CLK
* period but made each run 2.5 times as long; its share is the logic current of the power
* bench at tt (0.515 uA at 1.2 V), which no receiver mismatch moves. The figure is judged at
* tt only.
meas tran analog_current avg i(vdd) from=0.15u to=0.2u
meas tran supply_v       avg v(vdd) from=0.15u to=0.2u
let sequencer_uw = 0.62
let active_power_uw = -analog_current * supply_v * 1e6 + sequencer_uw
echo "active_power_uw = $&active_power_uw"
.endc
.end
