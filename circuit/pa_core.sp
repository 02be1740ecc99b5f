* power-stage cascode core

.subckt pa_core g_p g_n d_p d_n iref bias_on bias_off casc_on casc_off vdd vss

* common-source pair
* 192 fingers of 0.72 um, twelve times the reference diode, 12 mA at rest.
* One instance a drawn unit of 8 fingers, 24 a side in four rows.
XM1P_1 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_2 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_3 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_4 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_5 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_6 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_7 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_8 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_9 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_10 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_11 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_12 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_13 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_14 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_15 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_16 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_17 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_18 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_19 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_20 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_21 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_22 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_23 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1P_24 src_p g_p vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_1 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_2 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_3 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_4 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_5 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_6 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_7 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_8 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_9 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_10 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_11 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_12 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_13 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_14 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_15 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_16 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_17 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_18 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_19 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_20 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_21 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_22 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_23 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8
XM1N_24 src_n g_n vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8

* cascode pair
* 30 uA/um at rest; wider loses gain to the source capacitance at 5 GHz.
* One instance a drawn unit of 10 fingers, eight a side. The kit's hv model
* takes its gate-resistance offset once per instance, so a side written as one
* device would carry one unit's gate resistance, about 36 ohm, for all eight.
XM2P_1 d_p casc_gate src_p vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2P_2 d_p casc_gate src_p vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2P_3 d_p casc_gate src_p vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2P_4 d_p casc_gate src_p vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2P_5 d_p casc_gate src_p vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2P_6 d_p casc_gate src_p vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2P_7 d_p casc_gate src_p vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2P_8 d_p casc_gate src_p vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2N_1 d_n casc_gate src_n vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2N_2 d_n casc_gate src_n vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2N_3 d_n casc_gate src_n vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2N_4 d_n casc_gate src_n vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2N_5 d_n casc_gate src_n vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2N_6 d_n casc_gate src_n vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2N_7 d_n casc_gate src_n vss sg13_hv_nmos w=50u l=0.45u ng=10
XM2N_8 d_n casc_gate src_n vss sg13_hv_nmos w=50u l=0.45u ng=10

* gate feed
* 3 kohm against 1.15 pF of coupling and gate keeps the wake-up RC near 3.5 ns
XRGP g_p gate_bias vss rsil w=1u l=420u
XRGN g_n gate_bias vss rsil w=1u l=420u

* reference multiplier
* Long channels in strong inversion keep the mirror error near 1%, so the
* reference diode can run at the pair's density with 16 fingers.
XMREF_SW ref_in bias_off iref vdd sg13_hv_pmos w=10u l=0.45u ng=2
XMIN ref_in ref_in vss vss sg13_hv_nmos w=4u l=2u    $ 50 uA at about 0.5 V overdrive
XMMUL_1 pmir ref_in vss vss sg13_hv_nmos w=4u l=2u ng=1    $ four times the input, 0.2 mA
XMMUL_2 pmir ref_in vss vss sg13_hv_nmos w=4u l=2u ng=1
XMMUL_3 pmir ref_in vss vss sg13_hv_nmos w=4u l=2u ng=1
XMMUL_4 pmir ref_in vss vss sg13_hv_nmos w=4u l=2u ng=1
XMPD pmir pmir vdd vdd sg13_hv_pmos w=20u l=1u ng=4
XMPOFF pmir bias_on vdd vdd sg13_hv_pmos w=2u l=0.45u    $ holds the mirror off in power-down

* reference diode
XMPREF gate_bias pmir vdd vdd sg13_hv_pmos w=100u l=1u ng=20    $ 1 mA, 62.5 uA a finger below
XMREF_1 gate_bias gate_bias vss vss sg13_lv_nmos w=2.88u l=0.13u ng=4
XMREF_2 gate_bias gate_bias vss vss sg13_lv_nmos w=2.88u l=0.13u ng=4
XMREF_3 gate_bias gate_bias vss vss sg13_lv_nmos w=2.88u l=0.13u ng=4
XMREF_4 gate_bias gate_bias vss vss sg13_lv_nmos w=2.88u l=0.13u ng=4
XCBIAS gate_bias vss cap_cmim w=18u l=18u
XMBIAS_CLAMP gate_bias bias_off vss vss sg13_hv_nmos w=2u l=0.45u

* start-up boost, live while bias_on and casc_off
* The boost leg runs near the main density, so the line holds its final level
* while the boost is on and moves little when it ends with casc_on.
XMBOOST_P1 boost_a bias_off vdd vdd sg13_hv_pmos w=10u l=0.45u
XMBOOST_P2 boost_b casc_on boost_a vdd sg13_hv_pmos w=10u l=0.45u
XRBOOST boost_b gate_bias vss rsil w=1u l=440u
XMLEG_N1 gate_bias bias_on leg_a vss sg13_hv_nmos w=10u l=0.45u
XMLEG_N2 leg_a casc_off leg_b vss sg13_hv_nmos w=10u l=0.45u
XMLEG leg_b gate_bias vss vss sg13_lv_nmos w=7.2u l=0.13u ng=10

* cascode-gate generator
* The window of cascode-gate voltages that hold P1dB at 2.3 V and the lv drain
* at 2.7 V follows the hv threshold and rises with temperature, by about
* 0.1 V from -40 to 85 C (Cascode-gate window). An hv device under an rsil
* divider, a Vgs multiplier, gives casc_bias = Vgs(XMCG) * (1 + R_top/R_bot):
* the hv threshold, its positive temperature coefficient at this density, and
* a ratio of rsil to rsil. The lv diode of the old replica stack rose at cold.
XMMUL2_1 cg_mir ref_in vss vss sg13_hv_nmos w=4u l=2u ng=1    $ twice the input, 0.1 mA
XMMUL2_2 cg_mir ref_in vss vss sg13_hv_nmos w=4u l=2u ng=1
XMPD2_1 cg_mir cg_mir vdd vdd sg13_hv_pmos w=44u l=1u ng=4    $ low density: the source below keeps out of triode with 0.25 V across it at ss, 85 C, 2.3 V
XMPD2_2 cg_mir cg_mir vdd vdd sg13_hv_pmos w=44u l=1u ng=4
XMPOFF2 cg_mir bias_on vdd vdd sg13_hv_pmos w=2u l=0.45u    $ holds the source off in power-down
XMPSTK_1 casc_bias cg_mir vdd vdd sg13_hv_pmos w=330u l=1u ng=30    $ 7.5 times, 0.75 mA
XMPSTK_2 casc_bias cg_mir vdd vdd sg13_hv_pmos w=330u l=1u ng=30
XMCG casc_bias cg_mid vss vss sg13_hv_nmos w=23.5u l=0.45u ng=5    $ about 26 uA/um: the output rises 0.1 V from -40 to 85 C, and 22 mV over 25 um's for P1dB at ff with wcs
XRCG_TOP casc_bias cg_mid vss rsil w=1u l=800u    $ ratio 0.8 sets the level between the P1dB and lv-drain edges; 100 um units with the one below
XRCG_BOT cg_mid vss vss rsil w=1u l=1000u    $ 7.7 kohm: 0.14 mA, so rsil's corner moves the diode's current by 4% and the output by -14 to +9 mV
XCSTACK casc_bias vss cap_cmim w=26u l=26u

* cascode-gate switch
* The NMOS half of the transmission gate carries the charge where the PMOS
* alone, with only the cascode bias on its source, is starved at ff_hot.
XMPASS casc_gate casc_off casc_bias vdd sg13_hv_pmos w=40u l=0.45u ng=4
XMPASS_N casc_gate casc_on casc_bias vss sg13_hv_nmos w=20u l=0.45u ng=4
XMCASC_CLAMP casc_gate casc_off vss vss sg13_hv_nmos w=5u l=0.45u
* The decoupling sits over the cascode rows, one cap a row stacked on the
* middle of its casc_gate track, because the units' gate current would
* otherwise cross the strap's resistance and inductance to reach it.
XCCASC_1 vss casc_gate cap_cmim w=26u l=13u
XCCASC_2 vss casc_gate cap_cmim w=26u l=13u

* cross-coupled neutralisation
* Each cancels the gate-drain capacitance of an lv device, whose feedback into
* the interstage tank gives a negative output resistance just below the band.
XCNEU_P src_p g_n cap_cmim w=7.1u l=7.1u    $ 76 fF, near the gate-drain capacitance of the drawn lv device
XCNEU_N src_n g_p cap_cmim w=7.1u l=7.1u

* cross-coupled drain-source neutralisation
* When an lv device turns off, its drain floats on little capacitance and the
* rising hv drain couples it up by 0.3 to 0.4 V at full swing. The same charge
* from the falling opposite drain cancels the differential part. 20 fF more
* than the first sizing lowers the lv drain at full swing by 25 mV at the cold
* corners for 0.2 dB of P1dB at ss_hot.
XCDS_P src_p d_n cap_cmim w=9.1u l=9.1u    $ 126 fF, and the drawn straps add 35 fF on each side
XCDS_N src_n d_p cap_cmim w=9.1u l=9.1u

.ends pa_core
