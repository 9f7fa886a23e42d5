* ------------------------------------------------------------------------------------------
* rx_core.sp   Transconductor and mixer quad, the drawn core
* ------------------------------------------------------------------------------------------

.subckt rx_core RFP RFN GBP GBN LOP LON IFP IFN VCAS VTAIL VBP VDD VSS

Xgm      RFP RFN GBP GBN FP FN VCAS VTAIL VSS            gm_stage
Xmix     FP FN LOP LON IFP IFN VBP VDD                   fold_mixer

.ends rx_core
