* driver cascode core

.subckt drv_core g_p g_n d_p d_n iref bias_on bias_off casc_on casc_off vdd vss

* common-source pair
* 2.5 uA/um puts the pair near class B. Each side is 15 cells of four 2 um
* fingers in one common-centroid array with the 30 cells of the reference diode.
* Every cell is its own instance, because the kit draws a length error for each
* instance, and one 120 um device would carry about 4% of current error from it.
XM1P_1 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_2 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_3 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_4 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_5 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_6 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_7 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_8 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_9 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_10 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_11 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_12 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_13 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_14 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1P_15 src_p g_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_1 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_2 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_3 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_4 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_5 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_6 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_7 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_8 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_9 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_10 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_11 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_12 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_13 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_14 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1N_15 src_n g_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* cascode pair
* 3 uA/um at rest, 30 at the class-B peaks
* The source node sets the band's gain. The drawn wiring adds about 110 fF to
* each side, so the cascode is five units and not seven, whose gate capacitance
* put the source pole so low that S21 fell under 12 dB at ss_hot.
* One instance a unit, as drawn, because the kit's hv model takes its
* gate-resistance offset once per instance.
XM2P_1 d_p casc_gate src_p vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2P_2 d_p casc_gate src_p vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2P_3 d_p casc_gate src_p vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2P_4 d_p casc_gate src_p vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2P_5 d_p casc_gate src_p vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2N_1 d_n casc_gate src_n vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2N_2 d_n casc_gate src_n vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2N_3 d_n casc_gate src_n vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2N_4 d_n casc_gate src_n vss sg13_hv_nmos w=20u l=0.45u ng=4
XM2N_5 d_n casc_gate src_n vss sg13_hv_nmos w=20u l=0.45u ng=4

* gate feed
* 2 kohm is part of the gate termination and charges the blocking capacitors in 4 ns
XRGP g_p gate_bias vss rsil w=1u l=280u
XRGN g_n gate_bias vss rsil w=1u l=280u

* reference multiplier
* Two long-channel mirrors in strong inversion take the pin's 50 uA up to the
* 0.6 mA of the reference diode with about 0.5% of error between them.
XMREF_SW mir_in bias_off iref vdd sg13_hv_pmos w=10u l=0.45u ng=2    $ a PMOS, because the pin sits near 1.5 V
XMMIR_IN mir_in mir_in vss vss sg13_hv_nmos w=12u l=5u ng=2    $ 50 uA at about 0.6 V overdrive
XMMIR_CLAMP mir_in bias_off vss vss sg13_hv_nmos w=2u l=0.45u    $ holds the mirror input at ground in power-down
XMMIR_OUT_1 pmir mir_in vss vss sg13_hv_nmos w=12u l=5u ng=2    $ two input cells, 0.1 mA
XMMIR_OUT_2 pmir mir_in vss vss sg13_hv_nmos w=12u l=5u ng=2
XMPDIODE pmir pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8    $ 0.1 mA a cell at about 0.45 V overdrive
XMPOFF pmir bias_on vdd vdd sg13_hv_pmos w=2u l=0.45u    $ holds the mirror off in power-down

* reference diode
* Six output cells feed the 240 um diode, the pair's own width, at 2.5 uA/um.
XMPREF_1 gate_bias pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8
XMPREF_2 gate_bias pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8
XMPREF_3 gate_bias pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8
XMPREF_4 gate_bias pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8
XMPREF_5 gate_bias pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8
XMPREF_6 gate_bias pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8
XMREF_1 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_2 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_3 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_4 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_5 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_6 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_7 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_8 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_9 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_10 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_11 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_12 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_13 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_14 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_15 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_16 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_17 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_18 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_19 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_20 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_21 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_22 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_23 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_24 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_25 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_26 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_27 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_28 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_29 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMREF_30 gate_bias gate_bias vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XCBIAS gate_bias vss cap_cmim w=18u l=18u
XMBIAS_CLAMP gate_bias bias_off vss vss sg13_hv_nmos w=2u l=0.45u

* start-up boost, live while bias_on and casc_off
* The boost carries the line while the two mirrors start. The line then follows
* the output mirror and is within 0.3% about 20 ns after casc_on at ss_hot.
XMBOOST_P1 boost_a bias_off vdd vdd sg13_hv_pmos w=10u l=0.45u
XMBOOST_P2 boost_b casc_on boost_a vdd sg13_hv_pmos w=10u l=0.45u
XRBOOST boost_b gate_bias vss rsil w=1u l=800u
XMLEG_N1 gate_bias bias_on leg_a vss sg13_hv_nmos w=10u l=0.45u
XMLEG_N2 leg_a casc_off leg_b vss sg13_hv_nmos w=10u l=0.45u
XMLEG leg_b gate_bias vss vss sg13_lv_nmos w=60u l=0.13u ng=30

* cascode replica stack
* Two output cells feed 0.2 mA, so the cascode gate follows the reference
* current and not vdd or the resistor corner. It rests the lv drains near 0.5 V.
XMPSTACK_1 casc_bias pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8
XMPSTACK_2 casc_bias pmir vdd vdd sg13_hv_pmos w=40u l=1.5u ng=8
XMSTACK_HV casc_bias casc_bias stack_mid vss sg13_hv_nmos w=80u l=0.45u ng=16
XMSTACK_LV stack_mid stack_mid vss vss sg13_lv_nmos w=40u l=0.13u ng=20
XCSTACK casc_bias vss cap_cmim w=26u l=26u

* cascode-gate switch
* The NMOS half of the transmission gate carries the charge where the PMOS
* alone, with only the cascode bias on its source, is starved at ff_hot.
XMPASS casc_gate casc_off casc_bias vdd sg13_hv_pmos w=20u l=0.45u ng=2
XMPASS_N casc_gate casc_on casc_bias vss sg13_hv_nmos w=10u l=0.45u ng=2
XMCASC_CLAMP casc_gate casc_off vss vss sg13_hv_nmos w=5u l=0.45u
* The decoupling cap is split in two halves, one over each cascode row, so
* that every unit's gate is decoupled within its own row. The top plates
* are on vss, as drawn.
XCCASC_1 vss casc_gate cap_cmim w=18u l=9u
XCCASC_2 vss casc_gate cap_cmim w=18u l=9u

.ends drv_core
