* output transformer

.subckt xfmr_out d_p d_n out_p out_n vdd vss

* primary, centre tap at vdd, Q 10 at 5.25 GHz
LPRI_P d_p pri_p 2.6n
RPRI_P pri_p vdd 8.58
LPRI_N d_n pri_n 2.6n
RPRI_N pri_n vdd 8.58

* secondary, centre tap at vss, Q 10 at 5.25 GHz
LSEC_P out_p sec_p 0.75n
RSEC_P sec_p vss 2.47
LSEC_N out_n sec_n 0.75n
RSEC_N sec_n vss 2.47

* coupling 0.75, turns ratio about 1.86
KXP LPRI_P LSEC_P 0.75
KXN LPRI_N LSEC_N 0.75

* secondary tuning, 0.4 pF across the output
XCSEC out_p out_n cap_cmim w=16.3u l=16.3u

* wire loads
* primary leads from the drain straps
CW_D_P d_p vss 20f
CW_D_N d_n vss 20f
.ends xfmr_out
