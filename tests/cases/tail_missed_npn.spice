* a sound shortened core, and a tail with one unit whose base no reference diode sets
.subckt colpitts_core vcc vss en vtune base_p base_n ct emit_p emit_n
XQB[1] diode diode vss vss npn13G2 Nx=1
XQ1[1] vcc base_p emit_p vss npn13G2 Nx=1
XQ2[1] vcc base_n emit_n vss npn13G2 Nx=1
XMV1 tune_hi_p base_p tune_hi_p tune_hi_p sg13_lv_pmos w=16e-6 l=1.0e-6 ng=8 m=1
XMV2 tune_lo_p base_p tune_lo_p tune_lo_p sg13_lv_pmos w=16e-6 l=1.0e-6 ng=8 m=1
XMV3 tune_hi_n base_n tune_hi_n tune_hi_n sg13_lv_pmos w=16e-6 l=1.0e-6 ng=8 m=1
XMV4 tune_lo_n base_n tune_lo_n tune_lo_n sg13_lv_pmos w=16e-6 l=1.0e-6 ng=8 m=1
.ends
.subckt tail_mirror vcc vss iref en tail_p tail_n
XQR iref iref ref_emit vss npn13G2 Nx=2
XQP[1] tail_p iref degen_p vss npn13G2 Nx=4
XQN[1] tail_n bias_n degen_n vss npn13G2 Nx=4
.ends
