* ------------------------------------------------------------------------------------------
* cg_stage.sp   PMOS common-gate stage
* ------------------------------------------------------------------------------------------

.subckt cg_stage IFP IFN OUTP OUTN VBCG VDD

XM15     OUTP  VBCG  IFP   VDD  sg13_lv_pmos  w=36u  l=0.25u  ng=6   $ 14 uA at tt, weak inversion; L keeps gm.ro high, so RL does not raise Rin
XM16     OUTN  VBCG  IFN   VDD  sg13_lv_pmos  w=36u  l=0.25u  ng=6

.ends cg_stage
