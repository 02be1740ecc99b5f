* input match

.subckt match_in rfin_p rfin_n g_p g_n vss

* blocking capacitors, 1.5 pF each
XCBLK_P rfin_p blk_p cap_cmim w=31.6u l=31.6u
XCBLK_N rfin_n blk_n cap_cmim w=31.6u l=31.6u

* series coils, Q 10 at 5.25 GHz
* The L section steps 50 ohm up to about 460 ohm at each gate, three times the
* gate swing, which makes up for the power stage's gate capacitance.
LSER_P blk_p ser_p 4.4n
RSER_P ser_p g_p 14.5
LSER_N blk_n ser_n 4.4n
RSER_N ser_n g_n 14.5

* termination to a floating centre
* 600 ohm in parallel with the 2 kohm gate feed gives 460 ohm a side. The
* driver's own gate capacitance is the whole shunt arm of the L section.
XRTERM_P g_p term_mid vss rsil w=2u l=170u
XRTERM_N term_mid g_n vss rsil w=2u l=170u

* wire loads
* pad route to the blocking capacitors
CW_IN_P rfin_p vss 20f
CW_IN_N rfin_n vss 20f
.ends match_in
