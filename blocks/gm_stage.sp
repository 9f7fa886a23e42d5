* ------------------------------------------------------------------------------------------
* gm_stage.sp   NMOS transconductor with on-chip coupling
* ------------------------------------------------------------------------------------------

.subckt gm_stage RFP RFN GBP GBN FP FN VCAS VTAIL VSS

* Coupling. The bottom plate faces the pin, where the 50 ohm source swamps its substrate
* capacitance, so the gate node sees only the top plate.
XCCP     GP    RFP   cap_cmim  w=36u   l=36u      $ 1.95 pF, 400 MHz loss under 0.1 dB
XCCN     GN    RFN   cap_cmim  w=36u   l=36u      $ 1.95 pF
XRGP     GP    GBP   VSS  rhigh  w=0.5u  l=13.5u  $ about 40 kohm, RG.CC under 0.1 us for wake-up
XRGN     GN    GBN   VSS  rhigh  w=0.5u  l=13.5u  $ about 40 kohm

* Input pair
XM1      DP    GP    TAIL  VSS  sg13_lv_nmos  w=8u   l=0.25u  ng=8   $ 18 uA, gm/ID near 19, eight fingers of the bias unit MA
XM2      DN    GN    TAIL  VSS  sg13_lv_nmos  w=8u   l=0.25u  ng=8   $ 18 uA

* Cascodes
XM3      FN    VCAS  DP    VSS  sg13_lv_nmos  w=4u   l=0.25u  ng=2   $ shields the pair from FP/FN, small drain area
XM4      FP    VCAS  DN    VSS  sg13_lv_nmos  w=4u   l=0.25u  ng=2

* Tail
XM0      TAIL  VTAIL VSS   VSS  sg13_lv_nmos  w=20u  l=1u     ng=16  $ 36 uA, sixteen fingers of the bias tail unit, L for output resistance

.ends gm_stage
