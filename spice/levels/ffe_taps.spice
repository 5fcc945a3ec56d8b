* three-tap FFE retimer, true and complement tap lines at 1.25 GHz
.subckt ffe_taps E O CK CKB PRE_T PRE_C MAIN_T MAIN_C POST_T POST_C VDD VSS

* complement half-rate data
XIE E EC VDD VSS tap_inv
XIO O OC VDD VSS tap_inv

* true chain, R(X) transparent while CK is low, X' a rising-edge flop of two latches
XRE_T E CKB CK RE_T VDD VSS tap_latch
XEP_T RE_T CK CKB EP_T VDD VSS tap_latch
XRO_T O CKB CK RO_T VDD VSS tap_latch
XOP_T RO_T CK CKB OP_T VDD VSS tap_latch
XROP_T OP_T CKB CK ROP_T VDD VSS tap_latch

* complement chain, the same latches on EC and OC
XRE_C EC CKB CK RE_C VDD VSS tap_latch
XEP_C RE_C CK CKB EP_C VDD VSS tap_latch
XRO_C OC CKB CK RO_C VDD VSS tap_latch
XOP_C RO_C CK CKB OP_C VDD VSS tap_latch
XROP_C OP_C CKB CK ROP_C VDD VSS tap_latch

* final muxes, clock-high input first
XPRE_T RO_T E CK CKB PRE_T VDD VSS tap_mux
XMAIN_T RE_T OP_T CK CKB MAIN_T VDD VSS tap_mux
XPOST_T ROP_T EP_T CK CKB POST_T VDD VSS tap_mux
XPRE_C RO_C EC CK CKB PRE_C VDD VSS tap_mux
XMAIN_C RE_C OP_C CK CKB MAIN_C VDD VSS tap_mux
XPOST_C ROP_C EP_C CK CKB POST_C VDD VSS tap_mux

* clock spine to 6 muxes and 10 latches, 60 um at 0.2 fF/um
cw_ck CK VSS 12f
cw_ckb CKB VSS 12f

* tap line routes from the muxes to the segment array, 50 um at 0.2 fF/um
* The wiring along the segments is counted in drv_out.
cw_pre_t PRE_T VSS 10f
cw_pre_c PRE_C VSS 10f
cw_main_t MAIN_T VSS 10f
cw_main_c MAIN_C VSS 10f
cw_post_t POST_T VSS 10f
cw_post_c POST_C VSS 10f
.ends ffe_taps
