* input match

.subckt match_in rfin_p rfin_n g_p g_n vss

* blocking capacitors, 1.5 pF each
XCBLK_P rfin_p blk_p cap_cmim w=31.6u l=31.6u
XCBLK_N rfin_n blk_n cap_cmim w=31.6u l=31.6u

* series coils, Q 10 at 5.25 GHz
* The L section steps 50 ohm up to about 200 ohm at each gate, doubling the gate swing.
LSER_P blk_p ser_p 3.23n
RSER_P ser_p g_p 10.7
LSER_N blk_n ser_n 3.23n
RSER_N ser_n g_n 10.7

* shunt tuning, with the gate capacitance
XCSH_P g_p vss cap_cmim w=7.5u l=7.5u
XCSH_N g_n vss cap_cmim w=7.5u l=7.5u

* termination to a floating centre
* 222 ohm in parallel with the 2 kohm gate feed gives 200 ohm a side.
XRTERM_P g_p term_mid vss rsil w=2u l=62u
XRTERM_N term_mid g_n vss rsil w=2u l=62u

* wire loads
* pad route to the blocking capacitors
CW_IN_P rfin_p vss 20f
CW_IN_N rfin_n vss 20f
.ends match_in
