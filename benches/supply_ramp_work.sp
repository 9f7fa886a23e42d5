AMPLE-RX working supply and BIASOK trip, LO static, supply stepped down
* ------------------------------------------------------------------------------------------
* supply_ramp_work.sp   Working supply of the signal path and the BIASOK trip
* ------------------------------------------------------------------------------------------

.param sweep_floor=0.65
.csparam sweep_floor={sweep_floor}

* ---- Supply and controls -----------------------------------------------------------------
VDD      vdd   0     {vdd}
VPD      pd    0     0
VRST     rst   0     0

* LO held static
VLOP     lops  0     0
RLOP     lops  lop   50
RLON     vdd   lon   50

* ---- Differential RF source ------------------------------------------------------------------
VIN      emf   0     dc 0 ac 1
EP       rfps  0     emf 0  0.5
EN       rfns  0     emf 0 -0.5
RRFP     rfps  rfp   50
RRFN     rfns  rfn   50
CPADP    rfp   0     200f
CPADN    rfn   0     200f

* ---- Receiver and loads --------------------------------------------------------------------
.include ../blocks/rx_analog.sp
Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0        rx_analog
CLP      outp  0     200f
CLN      outn  0     200f
CLB      biasok 0    50f

* The supply steps down from the corner's own supply. The working supply is the lowest step
* above which every step keeps the 5 MHz gain within 1 dB of its value at the corner's
* supply, and the trip is the lowest step above which BIASOK stays above half the supply.
.control
op
let top = v(vdd)
setplot const
let supply = op1.top
destroy all
let reference = 0
let vdd_work_v = 0
let biasok_trip_v = 0
let working = 1
let qualified = 1
let steps = 0
while supply > sweep_floor - 0.001
  alter VDD dc = supply
  op
  let ok_now = v(biasok)
  let r_now = v(xdut.xbias.ac)
  let low_now = v(xdut.xbias.short)
  let vcmo_now = v(xdut.vcmo)
  let cm_now = (v(outp) + v(outn))/2
  let irep_now = 1e6*abs(@n.xdut.xbias.xmcn.nsg13_lv_nmos[ids])
  let iref_now = 1e6*abs(@n.xdut.xbias.xmpq.nsg13_lv_pmos[ids])
  ac lin 1 5e6 5e6
  let gain_db = db(mag(v(outp,outn)/v(rfp,rfn)))
  setplot const
  let gain_now = ac1.gain_db
  let biasok_now = op1.ok_now
  let r_now = op1.r_now
  let low_now = op1.low_now
  let vcmo_now = op1.vcmo_now
  let cm_now = op1.cm_now
  let irep_now = op1.irep_now
  let iref_now = op1.iref_now
  if steps = 0
    let reference = gain_now
  end
  if abs(gain_now - reference) > 1
    let working = 0
  end
  if working = 1
    let vdd_work_v = supply
  end
  if biasok_now < supply/2
    let qualified = 0
  end
  if qualified = 1
    let biasok_trip_v = supply
  end
  echo "sweep $&supply $&gain_now $&biasok_now $&r_now $&vcmo_now $&cm_now $&low_now $&irep_now $&iref_now"
  let steps = steps + 1
  let supply = supply - 0.005
  destroy all
end
echo "gain_ref_db = $&reference"
echo "sweep_steps = $&steps"
echo "vdd_work_v = $&vdd_work_v"
echo "biasok_trip_v = $&biasok_trip_v"
.endc
.end
