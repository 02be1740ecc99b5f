* interstage tank

.subckt tank_mid d_p d_n g_p g_n vdd vss k_ct=0.45

* centre-tapped coil, Q 10 at 5.25 GHz
* 2.55 nH a half centres the band between the power stage's gate capacitance
* and that capacitance plus its fringe uncertainty of 54 fF. Drive pulls the
* resonance up, which adds to the driver's expansion at 5.25 GHz.
* Each half holds its inductance in the differential mode, so its own inductance
* is L/(1+k) and the common mode sees L (1-k)/(1+k). The halves of an
* interleaved symmetric spiral of two to four turns share most of their flux,
* so k lies between 0.3 and 0.6. Both halves run from their drain to the tap,
* so the coupling is negative.
LTANK_P d_p tank_p {2.55n/(1+k_ct)}
RTANK_P tank_p vdd 8.41
LTANK_N d_n tank_n {2.55n/(1+k_ct)}
RTANK_N tank_n vdd 8.41
KTANK LTANK_P LTANK_N {-k_ct}

* coupling capacitors, 1.2 pF each
XCCPL_P d_p g_p cap_cmim w=28.3u l=28.3u
XCCPL_N d_n g_n cap_cmim w=28.3u l=28.3u

* wire loads
* coil leads, about 100 um each
CW_D_P d_p vss 15f
CW_D_N d_n vss 15f
.ends tank_mid
