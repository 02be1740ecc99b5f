* output transformer

.subckt xfmr_out d_p d_n out_p out_n vdd vss k_ct=0.45

* primary, Q 10 at 5.25 GHz
* As in tank_mid, each half keeps its inductance in the differential mode
* (1.4 nH) and its halves couple by k, from 0.3 to 0.6.
* 1.4 nH tunes out the drawn drain capacitance, which is about 100 fF a side
* above the schematic's, and lowers the load line so that the drains' DC
* current gives more output. 2.2 nH left PAE at P1dB at 11%.
LPRI_P d_p pri_p {1.4n/(1+k_ct)}
RPRI_P pri_p pri_tap 4.62
LPRI_N d_n pri_n {1.4n/(1+k_ct)}
RPRI_N pri_n pri_tap 4.62
KPRI LPRI_P LPRI_N {-k_ct}

* primary centre-tap feed
* The coupled halves alone put the primary's common-mode resonance with the
* drains near the second harmonic, whose swing then lifts the lv drains at the
* current null. 2 nH of feed moves it below 2f. The feed is a virtual ground for
* the differential mode and 100 ohm across it damps the common mode. The feed
* is a coil like the others, Q 10 at 5.25 GHz, so it drops about 0.16 V at rest.
LPRI_TAP pri_tap tap_feed 2n
RPRI_TAP tap_feed vdd 6.6
XRPRI_TAP pri_tap vdd vss rsil w=2u l=27u

* secondary, Q 10 at 5.25 GHz
LSEC_P out_p sec_p {0.75n/(1+k_ct)}
RSEC_P sec_p sec_tap 2.47
LSEC_N out_n sec_n {0.75n/(1+k_ct)}
RSEC_N sec_n sec_tap 2.47
KSEC LSEC_P LSEC_N {-k_ct}

* common-mode damping in the secondary's centre tap
* The tap is a virtual ground for the differential mode and carries no DC,
* so 50 ohm damps only the common mode. It holds the common-mode K above 5
* even with uncoupled halves, where a direct tap leaves it at -7 (ss_cold).
XRSEC_TAP sec_tap vss vss rsil w=2u l=13u

* coupling 0.75, turns ratio about 1.5
* Each primary half also couples to the far secondary half by 0.75 k, so the
* winding pair couples by 0.75 in both modes and the matrix stays positive.
KXP LPRI_P LSEC_P 0.75
KXN LPRI_N LSEC_N 0.75
KXPN LPRI_P LSEC_N {-0.75*k_ct}
KXNP LPRI_N LSEC_P {-0.75*k_ct}

* secondary tuning, 0.4 pF across the output
XCSEC out_p out_n cap_cmim w=16.3u l=16.3u

* wire loads
* primary leads from the drain straps
CW_D_P d_p vss 20f
CW_D_N d_n vss 20f
.ends xfmr_out
