* a sound shortened core, and a tail with one unit whose base no reference diode sets
.subckt colpitts_core vcc vss en vtune base_p base_n ct emit_p emit_n
XQB[1] diode diode vss vss npn13G2 Nx=1
XQ1[1] vcc base_p emit_p vss npn13G2 Nx=1
XQ2[1] vcc base_n emit_n vss npn13G2 Nx=1
.ends
.subckt tail_mirror vcc vss iref en tail_p tail_n
XQR iref iref ref_emit vss npn13G2 Nx=2
XQP[1] tail_p iref degen_p vss npn13G2 Nx=4
XQN[1] tail_n bias_n degen_n vss npn13G2 Nx=4
.ends
