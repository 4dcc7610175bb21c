* a shortened colpitts_core as xschem writes it, for the noise groups
.subckt colpitts_core vcc vss en vtune base_p base_n ct emit_p emit_n
XMS feed en_b vcc vcc sg13_lv_pmos w=80e-6 l=0.52e-6 ng=10 m=1
XRF feed ct vss rppd w=5.5e-6 l=2.5e-6 m=1 b=0
XMB diode diode ct ct sg13_lv_pmos w=5760e-6 l=0.15e-6 ng=288 m=1
XQB[1] diode diode vss vss npn13G2 Nx=1
XQ1[1] vcc base_p emit_p vss npn13G2 Nx=1
XQ2[1] vcc base_n emit_n vss npn13G2 Nx=1
XMVH1 vss base_p vss tune_hi_p sg13_lv_pmos w=13e-6 l=1.0e-6 ng=13 m=1
XMVL1 vss base_p vss tune_lo_p sg13_lv_pmos w=15e-6 l=1.0e-6 ng=15 m=1
XRHA1 tune_hi_p vtune vss rppd w=2e-6 l=2.45e-6 m=1 b=0
XRHB1 tune_hi_p ct vss rppd w=1e-6 l=7.45e-6 m=1 b=0
XCBH1 tune_hi_p emit_p cap_cmim w=16.125e-6 l=16.125e-6 m=1
XRLA1 tune_lo_p vtune vss rppd w=2e-6 l=3.6e-6 m=1 b=0
XRLB1 tune_lo_p vss vss rppd w=2e-6 l=5.5e-6 m=1 b=0
XCBL1 tune_lo_p emit_p cap_cmim w=17.32e-6 l=17.32e-6 m=1
.ends
.subckt tail_mirror vcc vss iref en tail_p tail_n
XQR iref iref ref_emit vss npn13G2 Nx=2
XQP[1] tail_p iref degen_p vss npn13G2 Nx=4
.ends
