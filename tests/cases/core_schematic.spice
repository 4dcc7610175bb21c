* a shortened colpitts_core as xschem writes it, for the noise groups: each side's varactor in a hi
* section fed from vtune and vcc and a lo section fed from vtune and vss (dividers on the p side only),
* source and drain of both sections on the lo node
.subckt colpitts_core vcc vss en vtune base_p base_n ct emit_p emit_n
XMS feed en_b vcc vcc sg13_lv_pmos w=80e-6 l=0.52e-6 ng=10 m=1
XRF feed ct vss rppd w=5.5e-6 l=2.5e-6 m=1 b=0
XMB ct diode diode ct sg13_lv_pmos w=2880e-6 l=0.13e-6 ng=144 m=1
XQB[1] diode diode vss vss npn13G2 Nx=1
XQ1[1] vcc base_p emit_p vss npn13G2 Nx=1
XQ2[1] vcc base_n emit_n vss npn13G2 Nx=1
XMV1 tune_lo_p base_p tune_lo_p tune_hi_p sg13_lv_pmos w=14e-6 l=1.0e-6 ng=14 m=1
XMV2 tune_lo_p base_p tune_lo_p tune_lo_p sg13_lv_pmos w=18e-6 l=1.0e-6 ng=18 m=1
XMV3 tune_lo_n base_n tune_lo_n tune_hi_n sg13_lv_pmos w=14e-6 l=1.0e-6 ng=14 m=1
XMV4 tune_lo_n base_n tune_lo_n tune_lo_n sg13_lv_pmos w=18e-6 l=1.0e-6 ng=18 m=1
XCB1 tune_hi_p emit_p cap_cmim w=18.71e-6 l=18.71e-6 m=1
XCB2 tune_lo_p emit_p cap_cmim w=21.215e-6 l=21.215e-6 m=1
XRT1 vtune tune_hi_p vss rppd w=2e-6 l=2.31e-6 m=1 b=0
XRT2 vcc tune_hi_p vss rppd w=1e-6 l=11.4e-6 m=1 b=0
XRT3 vtune tune_lo_p vss rppd w=2e-6 l=3.05e-6 m=1 b=0
XRT4 tune_lo_p vss vss rppd w=2e-6 l=7.47e-6 m=1 b=0
.ends
.subckt tail_mirror vcc vss iref en tail_p tail_n
XQR iref iref ref_emit vss npn13G2 Nx=2
XQP[1] tail_p iref degen_p vss npn13G2 Nx=4
.ends
