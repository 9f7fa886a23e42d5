AMPLE-RX model run: BIASOK against a slow supply ramp, PD low
* ------------------------------------------------------------------------------------------
* model_supply.sp   Supply level at which the bias qualifies BIASOK
* ------------------------------------------------------------------------------------------

* ---- Supply ramp and controls ------------------------------------------------------------
* The ramp takes 50 us to the corner's supply, slow against the bias's own settling.
VDD      vdd   0     pwl(0 0 50u {vdd})
VPD      pd    0     0

* ---- Bias and its BIASOK load ---------------------------------------------------------------
Xbias    pd vtail vcas vcmi vcmi vbp vbcg vbn vbnc vcmo biasok vdd 0     bias
CLB      biasok 0    50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(biasok)
tran 5n 55u 0 20n
wrdata supply.txt v(vdd) v(biasok)
.endc
.end
