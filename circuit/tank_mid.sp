* interstage tank

.subckt tank_mid d_p d_n g_p g_n vdd vss

* centre-tapped coil, Q 10 at 5.25 GHz
* 3.05 nH puts the chain's small-signal peak at 5.26 to 5.29 GHz with the drawn
* power stage's gate wiring. Drive pulls the resonance up, which adds to the
* driver's expansion at 5.25 GHz.
LTANK_P d_p tank_p 3.2n
RTANK_P tank_p vdd 10.56
LTANK_N d_n tank_n 3.2n
RTANK_N tank_n vdd 10.56

* coupling capacitors, 1.2 pF each
XCCPL_P d_p g_p cap_cmim w=28.3u l=28.3u
XCCPL_N d_n g_n cap_cmim w=28.3u l=28.3u

* wire loads
* coil leads, about 100 um each
CW_D_P d_p vss 15f
CW_D_N d_n vss 15f
.ends tank_mid
