AMPLE-RX bias start-up from supply ramps and PD release, receiver as load
* ------------------------------------------------------------------------------------------
* startup.sp   Bias start-up against its intended operating point
* ------------------------------------------------------------------------------------------

.param tramp=1n vstart=0 pdstart=0 trel=1u force=0

* The PD-release survey sets release_only to 1 and skips the ramps.
.param release_only=0
.csparam release_only={release_only}

* ---- Receiver with the pair's tail current on its own pin ----------------------------------
* Same wiring as rx_analog, except that rx_core's VSS pin returns through Vpair, whose
* current is the input pair's tail current. The drawn core keeps no device names, so the
* pair current is read at the pin.
.subckt rx_analog_tap RFP RFN LOP LON OUTP OUTN RST PD BIASOK VDD VSS
Xcore    RFP RFN VCMI VCMI LOP LON IFP IFN VCAS VTAIL VBP VDD VSSC          rx_core
Xcg      IFP IFN OUTP OUTN VBCG VDD                                        cg_stage
Xload    OUTP OUTN CMFB CMFB VBN VBNC VCMO VBP RST PD VDD VSS              load_cmfb
Xbias    PD VTAIL VCAS VCMI VCMI VBP VBCG VBN VBNC VCMO BIASOK VDD VSS     bias
XCWIP    IFP   VSS   cap_cmim  w=1.6u  l=1.6u
XCWIN    IFN   VSS   cap_cmim  w=1.6u  l=1.6u
XCWOP    OUTP  VSS   cap_cmim  w=2.5u  l=2.5u
XCWON    OUTN  VSS   cap_cmim  w=2.5u  l=2.5u
XCWCM    CMFB  VSS   cap_cmim  w=1.14u l=1.14u
Vpair    VSSC  VSS   0
.ends rx_analog_tap

* ---- Supply and controls -----------------------------------------------------------------
* PD, when it starts high, rises with the supply and falls at trel.
VDD      vdd   0     pwl(0 {vstart*vdd} {tramp} {vdd})
VPD      pds   0     pwl(0 0 100n {pdstart*vdd} {trel} {pdstart*vdd} {trel+1n} 0)
RPD      pds   pd    50

* outputs released
VRST     rst   0     0

* LO held static
VLOP     lops  0     0
RLOP     lops  lop   50
RLON     vdd   lon   50

* RF source at zero EMF
RRFP     rfp   0     50
RRFN     rfn   0     50
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Receiver and loads --------------------------------------------------------------------
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0        rx_analog_tap
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

* ---- Intended state -----------------------------------------------------------------------
* The reference run (force=1) starts every loop near its operating point at any corner: the
* multiplier, the VTAIL and VCMI generators with the follower's inner node, the other lines,
* the output common mode and the CMFB net. Every other run starts with the supply at 0 V,
* where force=0 sets these nodes to the 0 V that they take anyway.
.ic v(xdut.xbias.vgn)={force*0.4}      v(xdut.vbp)={force*(vdd-0.5)}
.ic v(xdut.vtail)={force*0.38}         v(xdut.vcmi)={force*0.62}
.ic v(xdut.xbias.xcmi)={force*(vdd-0.5)}
.ic v(xdut.vcas)={force*0.85}          v(xdut.vbcg)={force*(vdd-0.8)}
.ic v(xdut.vbn)={force*0.34}           v(xdut.vbnc)={force*0.6}
.ic v(xdut.vcmo)={force*0.45}          v(xdut.cmfb)={force*0.35}
.ic v(outp)={force*0.45}               v(outn)={force*0.45}

.control
set noaskquit

* ---- Windows -----------------------------------------------------------------------------
let tail_units   = 16       $ pair tail over the multiplier's unit current
let ratio_low    = 0.8
let ratio_high   = 1.25
let tailnode_min = 0.1      $ V, pair's tail node
let vtail_margin = 0.2      $ V, VTAIL below VDD
let rail_margin  = 0.05     $ V, every line off both rails
let ia_min       = 0.5e-6   $ A, multiplier running at all
let gmrb_min     = 0.9      $ unit gm . RB, between 1 (strong) and ln 4 (weak inversion) at K = 4
let gmrb_max     = 1.6
let cm_window    = 0.15     $ V, output common mode against VCMO
let current_tol  = 0.1      $ 90 % to 110 % of the reference
let line_window  = 0.03     $ V, bias line against the reference
let startup_max  = 0.01     $ start-up current over the multiplier's
let settle       = 5u
let hold         = 10u      $ reference run

let failures = 0
let ramps = 0
let have_ref = 0

* signoff renames the extracted core's inner nets (xgm.tail becomes xgm_tail) only where the
* path starts at the core's own instance, so the tail node's path is kept in two parts.
set tailnode = xcore.xgm.tail

* A reset drops the save list, so it is given again after every reset.
set probes = ( time v(vdd) v(biasok) v(outp) v(outn) v(xdut.$tailnode) i(v.xdut.vpair) )
set lines = ( v(xdut.vtail) v(xdut.vcas) v(xdut.vcmi) v(xdut.vbp) v(xdut.vbcg) v(xdut.vbn) v(xdut.vbnc) v(xdut.vcmo) )
set devices = ( @n.xdut.xbias.xmb12.nsg13_lv_nmos[ids] @n.xdut.xbias.xms.nsg13_lv_pmos[ids] v(xdut.xbias.src_b) )
set levels = ( @n.xdut.xbias.xma1.nsg13_lv_nmos[gm] @n.xdut.xbias.xma1.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma1.nsg13_lv_nmos[gds] @n.xdut.xbias.xma2.nsg13_lv_nmos[gm] @n.xdut.xbias.xma2.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma2.nsg13_lv_nmos[gds] @n.xdut.xbias.xma3.nsg13_lv_nmos[gm] @n.xdut.xbias.xma3.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma3.nsg13_lv_nmos[gds] @n.xdut.xbias.xma4.nsg13_lv_nmos[gm] @n.xdut.xbias.xma4.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma4.nsg13_lv_nmos[gds] @n.xdut.xbias.xma5.nsg13_lv_nmos[gm] @n.xdut.xbias.xma5.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma5.nsg13_lv_nmos[gds] @n.xdut.xbias.xma6.nsg13_lv_nmos[gm] @n.xdut.xbias.xma6.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma6.nsg13_lv_nmos[gds] @n.xdut.xbias.xma7.nsg13_lv_nmos[gm] @n.xdut.xbias.xma7.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma7.nsg13_lv_nmos[gds] @n.xdut.xbias.xma8.nsg13_lv_nmos[gm] @n.xdut.xbias.xma8.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma8.nsg13_lv_nmos[gds] @n.xdut.xbias.xma9.nsg13_lv_nmos[gm] @n.xdut.xbias.xma9.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma9.nsg13_lv_nmos[gds] @n.xdut.xbias.xma10.nsg13_lv_nmos[gm] @n.xdut.xbias.xma10.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma10.nsg13_lv_nmos[gds] @n.xdut.xbias.xma11.nsg13_lv_nmos[gm] @n.xdut.xbias.xma11.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma11.nsg13_lv_nmos[gds] @n.xdut.xbias.xma12.nsg13_lv_nmos[gm] @n.xdut.xbias.xma12.nsg13_lv_nmos[gmb] @n.xdut.xbias.xma12.nsg13_lv_nmos[gds] )

* ---- Runs ---------------------------------------------------------------------------------
* Case -1 is the reference, held from the intended state with the supply up and PD low.
* Cases 1n to 10m are supply ramps with PD low, and case 0 is a PD release after a 100 ns
* supply ramp with PD high. The time step follows the ramp, at most a 5000th of it: with a
* 500th, ngspice stopped on a time step too small during the 10 ms ramp at ss, bcs, -20 C.
foreach case -1 1n 1u 100u 10m 0
  let case = $case
  if case gt 0 and release_only gt 0
    continue
  end
  if case lt 0
    set label = reference
    alterparam vstart=1
    alterparam pdstart=0
    alterparam force=1
    alterparam tramp=1n
    let tstop = hold
    let tmax = 10n
  end
  if case gt 0
    set label = ramp$case
    alterparam vstart=0
    alterparam pdstart=0
    alterparam force=0
    alterparam tramp=$case
    let tstop = case + settle
    let tmax = max(case/5000, 20n)
  end
  if case eq 0
    set label = release
    alterparam vstart=0
    alterparam pdstart=1
    alterparam force=0
    alterparam tramp=100n
    let tstop = 1u + 1n + settle
    let tmax = 10n
  end
  set tag = _$label
  reset
  save $probes $lines $devices $levels
  tran $&tmax $&tstop 0 $&tmax

  * end values, taken in the run's own plot
  set run = $curplot
  let last      = length(time) - 1
  let t_now     = time[last]
  let ia_all    = @n.xdut.xbias.xmb12.nsg13_lv_nmos[ids]
  let isu_all   = @n.xdut.xbias.xms.nsg13_lv_pmos[ids]
  let ia_now    = abs(ia_all[last])
  let isu_now   = abs(isu_all[last])

  * MA is twelve levels in series with one gate. Its gm with the drain held is solved up the
  * chain from each level's gm, gmb and gds: each inner node is a + b.i, and the drain's
  * node at zero gives i.
  let chain_a = 0
  let chain_b = 0
  let gm_k   = @n.xdut.xbias.xma1.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma1.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma1.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma2.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma2.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma2.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma3.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma3.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma3.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma4.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma4.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma4.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma5.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma5.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma5.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma6.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma6.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma6.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma7.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma7.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma7.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma8.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma8.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma8.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma9.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma9.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma9.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma10.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma10.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma10.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma11.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma11.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma11.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gm_k   = @n.xdut.xbias.xma12.nsg13_lv_nmos[gm]
  let gmb_k  = @n.xdut.xbias.xma12.nsg13_lv_nmos[gmb]
  let gds_k  = @n.xdut.xbias.xma12.nsg13_lv_nmos[gds]
  let chain_a = chain_a + (-gm_k[last] + (gm_k[last] + gmb_k[last])*chain_a)/gds_k[last]
  let chain_b = chain_b + (1 + (gm_k[last] + gmb_k[last])*chain_b)/gds_k[last]
  let gma_now   = -chain_a/chain_b
  let gmrb_now  = gma_now*v(xdut.xbias.src_b)[last]/max(ia_now, 1e-12)
  let ipair_now = i(v.xdut.vpair)[last]
  let ok_now    = v(biasok)[last]
  let vdd_now   = v(vdd)[last]
  let tail_now  = v(xdut.$tailnode)[last]
  let cm_now    = (v(outp)[last] + v(outn)[last])/2
  foreach line vtail vcas vcmi vbp vbcg vbn vbnc vcmo
    let fin_$line = v(xdut.$line)[last]
  end
  setplot const
  let t_now = {$run}.t_now
  let ran = t_now ge 0.999*tstop

  if ran eq 0
    echo "fail: $label stopped at $&t_now s"
    let failures = failures + 1
  end

  * ---- Reference against its own windows ----
  if ran ne 0 and case lt 0
    let supply    = {$run}.vdd_now
    let ref_ia    = {$run}.ia_now
    let ref_isu   = {$run}.isu_now
    let ref_gmrb  = {$run}.gmrb_now
    let ref_ipair = {$run}.ipair_now
    let ref_tail  = {$run}.tail_now
    let ref_cm    = {$run}.cm_now
    let ref_ok    = {$run}.ok_now
    foreach line vtail vcas vcmi vbp vbcg vbn vbnc vcmo
      let ref_$line = {$run}.fin_$line
    end
    let ref_ia_ua    = 1e6*ref_ia
    let ref_ipair_ua = 1e6*ref_ipair
    let ref_ratio    = ref_ipair/(tail_units*max(ref_ia, 1e-12))
    let ref_isu_pct  = 100*ref_isu/max(ref_ia, 1e-12)
    let ref_cm_mv    = 1e3*(ref_cm - ref_vcmo)
    echo "ref_ia_ua = $&ref_ia_ua"
    echo "ref_ipair_ua = $&ref_ipair_ua"
    echo "ref_tail_ratio = $&ref_ratio"
    echo "ref_tailnode_v = $&ref_tail"
    echo "ref_isu_pct = $&ref_isu_pct"
    echo "ref_gm_rb = $&ref_gmrb"
    echo "ref_cm_mv = $&ref_cm_mv"
    foreach line vtail vcas vcmi vbp vbcg vbn vbnc vcmo
      let value = ref_$line
      echo "ref_$line = $&value"
    end

    if ref_ia lt ia_min
      echo "fail: reference multiplier current $&ref_ia_ua uA"
      let failures = failures + 1
    end
    if ref_gmrb lt gmrb_min or ref_gmrb gt gmrb_max
      echo "fail: reference unit gm . RB is $&ref_gmrb"
      let failures = failures + 1
    end
    if ref_ratio lt ratio_low or ref_ratio gt ratio_high
      echo "fail: reference pair current $&ref_ipair_ua uA is $&ref_ratio of $&tail_units multiplier units"
      let failures = failures + 1
    end
    if ref_tail lt tailnode_min
      echo "fail: reference pair tail node at $&ref_tail V"
      let failures = failures + 1
    end
    if ref_vtail gt supply - vtail_margin
      echo "fail: reference VTAIL at $&ref_vtail V"
      let failures = failures + 1
    end
    foreach line vtail vcas vcmi vbp vbcg vbn vbnc vcmo
      let value = ref_$line
      if value lt rail_margin or value gt supply - rail_margin
        echo "fail: reference $line at a rail, $&value V"
        let failures = failures + 1
      end
    end
    if abs(ref_cm - ref_vcmo) gt cm_window
      echo "fail: reference output common mode $&ref_cm_mv mV off VCMO"
      let failures = failures + 1
    end
    if ref_ok lt supply/2
      echo "fail: reference BIASOK low"
      let failures = failures + 1
    end
    if ref_isu gt startup_max*ref_ia
      echo "fail: reference start-up device at $&ref_isu_pct % of the multiplier current"
      let failures = failures + 1
    end
    let have_ref = 1
  end

  * ---- Ramp or release against the reference ----
  if ran ne 0 and case ge 0
    if case gt 0
      let ramps = ramps + 1
    end
    let ia       = {$run}.ia_now
    let isu      = {$run}.isu_now
    let ipair    = {$run}.ipair_now
    let ok       = {$run}.ok_now
    let vdd_end  = {$run}.vdd_now
    let ia_ua    = 1e6*ia
    let ipair_ua = 1e6*ipair
    let isu_pct  = 100*isu/max(ia, 1e-12)
    echo "ia_ua$tag = $&ia_ua"
    echo "ipair_ua$tag = $&ipair_ua"
    echo "isu_pct$tag = $&isu_pct"
    if have_ref eq 0
      echo "fail: $label has no reference"
      let failures = failures + 1
    end
    if have_ref ne 0 and abs(ia - ref_ia) gt current_tol*ref_ia
      echo "fail: $label multiplier current $&ia_ua uA, reference $&ref_ia_ua uA"
      let failures = failures + 1
    end
    if have_ref ne 0 and abs(ipair - ref_ipair) gt current_tol*ref_ipair
      echo "fail: $label pair current $&ipair_ua uA, reference $&ref_ipair_ua uA"
      let failures = failures + 1
    end
    if isu gt startup_max*ia
      echo "fail: $label start-up device at $&isu_pct % of the multiplier current"
      let failures = failures + 1
    end
    if ok lt vdd_end/2
      echo "fail: $label BIASOK low at the end"
      let failures = failures + 1
    end
    foreach line vtail vcas vcmi vbp vbcg vbn vbnc vcmo
      if have_ref ne 0
        let error_mv = 1e3*({$run}.fin_$line - ref_$line)
        echo "error_mv_$line$tag = $&error_mv"
        if abs(error_mv) gt 1e3*line_window
          echo "fail: $label $line off its reference by $&error_mv mV"
          let failures = failures + 1
        end
      end
    end
  end
  destroy $run
end

echo "start_failures = $&failures"
echo "ramps = $&ramps"
.endc
.end
