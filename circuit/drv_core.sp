* driver cascode core

.subckt drv_core g_p g_n d_p d_n iref bias_on bias_off casc_on casc_off vdd vss

* common-source pair
* 2 uA/um puts the pair near class B, five times the reference diode
XM1P src_p g_p vss vss sg13_lv_nmos w=120u l=0.13u ng=60
XM1N src_n g_n vss vss sg13_lv_nmos w=120u l=0.13u ng=60

* cascode pair
* 1.8 uA/um at rest, 20 at the class-B peaks
* A wider cascode puts its source pole below the band and costs 5 dB at ss_hot.
XM2P d_p casc_gate src_p vss sg13_hv_nmos w=140u l=0.45u ng=28
XM2N d_n casc_gate src_n vss sg13_hv_nmos w=140u l=0.45u ng=28

* gate feed
* 2 kohm is part of the gate termination and charges the blocking capacitors in 4 ns
XRGP g_p gate_bias vss rsil w=1u l=280u
XRGN g_n gate_bias vss rsil w=1u l=280u

* reference path
XMREF_SW iref bias_on gate_bias vss sg13_hv_nmos w=5u l=0.45u
XMREF gate_bias gate_bias vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XCBIAS gate_bias vss cap_cmim w=18u l=18u
XMBIAS_CLAMP gate_bias bias_off vss vss sg13_hv_nmos w=2u l=0.45u

* start-up boost, live while bias_on and casc_off
* The boost leg runs at 2.5 times the main density, so the line sits about
* 30 mV high during the boost and settles in 10 ns once casc_on ends it.
XMBOOST_P1 boost_a bias_off vdd vdd sg13_hv_pmos w=10u l=0.45u
XMBOOST_P2 boost_b casc_on boost_a vdd sg13_hv_pmos w=10u l=0.45u
XRBOOST boost_b gate_bias vss rsil w=1u l=800u
XMLEG_N1 gate_bias bias_on leg_a vss sg13_hv_nmos w=10u l=0.45u
XMLEG_N2 leg_a casc_off leg_b vss sg13_hv_nmos w=10u l=0.45u
XMLEG leg_b gate_bias vss vss sg13_lv_nmos w=60u l=0.13u ng=30

* cascode replica stack
* 0.2 mA, rests the lv drains near 0.5 V
XMSTACK_SW stack_feed bias_off vdd vdd sg13_hv_pmos w=10u l=0.45u
XRSTACK stack_feed casc_bias vss rsil w=1u l=800u
XMSTACK_HV casc_bias casc_bias stack_mid vss sg13_hv_nmos w=80u l=0.45u ng=16
XMSTACK_LV stack_mid stack_mid vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XCSTACK casc_bias vss cap_cmim w=26u l=26u

* cascode-gate switch
* The NMOS half of the transmission gate carries the charge where the PMOS
* alone, with only the cascode bias on its source, is starved at ff_hot.
XMPASS casc_gate casc_off casc_bias vdd sg13_hv_pmos w=20u l=0.45u ng=2
XMPASS_N casc_gate casc_on casc_bias vss sg13_hv_nmos w=10u l=0.45u ng=2
XMCASC_CLAMP casc_gate casc_off vss vss sg13_hv_nmos w=5u l=0.45u
XCCASC casc_gate vss cap_cmim w=18u l=18u

* wire loads
* drain route to the interstage coil
CW_D_P d_p vss 15f
CW_D_N d_n vss 15f
* gate route from the input match
CW_G_P g_p vss 10f
CW_G_N g_n vss 10f
* cascode-gate rail along both hv rows
CW_CASC casc_gate vss 15f
.ends drv_core
