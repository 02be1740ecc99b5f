* power-stage cascode core

.subckt pa_core g_p g_n d_p d_n iref bias_on bias_off casc_on casc_off vdd vss

* common-source pair
* 194 fingers of 0.72 um so the reference diode is one finger, 9.7 mA at 50 uA
XM1P src_p g_p vss vss sg13_lv_nmos w=140.04u l=0.13u ng=194
XM1N src_n g_n vss vss sg13_lv_nmos w=140.04u l=0.13u ng=194

* cascode pair
* 24 uA/um at rest; wider loses gain to the source capacitance at 5 GHz
XM2P d_p casc_gate src_p vss sg13_hv_nmos w=400u l=0.45u ng=80
XM2N d_n casc_gate src_n vss sg13_hv_nmos w=400u l=0.45u ng=80

* gate feed
* 3 kohm against 1.15 pF of coupling and gate keeps the wake-up RC near 3.5 ns
XRGP g_p gate_bias vss rsil w=1u l=420u
XRGN g_n gate_bias vss rsil w=1u l=420u

* reference path
* The hv diode above the reference diode gives the stack mirror's cascode a
* fixed gate, and lifts the pin to about 1.7 V, so the switch is a PMOS.
XMREF_SW ref_hv bias_off iref vdd sg13_hv_pmos w=10u l=0.45u ng=2
XMREF_HV ref_hv ref_hv gate_bias vss sg13_hv_nmos w=10u l=0.45u ng=2    $ 5 uA/um, as the mirror cascode
XMREF gate_bias gate_bias vss vss sg13_lv_nmos w=0.72u l=0.13u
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

* cascode replica stack
* The stack carries eight times the reference through an hv PMOS mirror. Below
* its hv replica sits an rsil resistor with a weak lv diode across it, in place of
* an lv replica. The resistor's 3100 ppm/K lifts the cascode gate when hot, where
* P1dB needs headroom, and the diode pulls it down at the fast corner, where the
* lv drain rises most at the current null.
XMMIR mir_d gate_bias vss vss sg13_lv_nmos w=5.76u l=0.13u ng=8    $ eight reference fingers, 0.4 mA
XMMIR_CASC pmir ref_hv mir_d vss sg13_hv_nmos w=80u l=0.45u ng=16    $ holds the mirror's lv drain at the reference diode's
XMPDIODE pmir pmir vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
XMPOUT casc_bias pmir vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
XMPOFF pmir bias_on vdd vdd sg13_hv_pmos w=2u l=0.45u    $ holds the mirror off in power-down
XMSTACK_HV casc_bias casc_bias stack_mid vss sg13_hv_nmos w=36u l=0.45u ng=8    $ main hv density
XRSTACK_LOW stack_mid vss vss rsil w=1u l=220u
XMSTACK_LV stack_mid stack_mid vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2
XCSTACK casc_bias vss cap_cmim w=26u l=26u

* cascode-gate switch
* The NMOS half of the transmission gate carries the charge where the PMOS
* alone, with only the cascode bias on its source, is starved at ff_hot.
XMPASS casc_gate casc_off casc_bias vdd sg13_hv_pmos w=40u l=0.45u ng=4
XMPASS_N casc_gate casc_on casc_bias vss sg13_hv_nmos w=20u l=0.45u ng=4
XMCASC_CLAMP casc_gate casc_off vss vss sg13_hv_nmos w=5u l=0.45u
XCCASC casc_gate vss cap_cmim w=26u l=26u

* cross-coupled neutralisation
* Each cancels the gate-drain capacitance of an lv device, whose feedback into
* the interstage tank gives a negative output resistance just below the band.
XCNEU_P src_p g_n cap_cmim w=7.1u l=7.1u
XCNEU_N src_n g_p cap_cmim w=7.1u l=7.1u

* wire loads
* drain straps sized for 20 mA peak, about 150 um of Metal5 each
CW_D_P d_p vss 25f
CW_D_N d_n vss 25f
* gate fingers to the interstage coupling capacitor
CW_G_P g_p vss 15f
CW_G_N g_n vss 15f
* cascode-gate rail along both hv rows
CW_CASC casc_gate vss 30f
.ends pa_core
