* level shifter 1.2 V to 2.5 V

.subckt lvl_shift in out outb vdd_ctl vdd_pa vss

* input inverter
XMinv_p inb in vdd_ctl vdd_ctl sg13_lv_pmos w=0.6u l=0.13u ng=1    $ drives one 4 um gate, small for leakage
XMinv_n inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ half the PMOS width, trip point near mid-rail

* input pair
XMset foot_set in vss vss sg13_lv_nmos w=4u l=0.13u ng=2    $ under 0.1 V drop at full cascode current
XMreset foot_reset inb vss vss sg13_lv_nmos w=4u l=0.13u ng=2    $ matches XMset

* cascodes
XMcasc_set latch_b vdd_ctl foot_set vss sg13_hv_nmos w=12u l=0.45u ng=4    $ wide because it carries only about 15 uA/um at ss, -40 C and 1.08 V
XMcasc_reset latch vdd_ctl foot_reset vss sg13_hv_nmos w=12u l=0.45u ng=4    $ matches XMcasc_set

* cross-coupled pull-ups
XMup_b latch_b latch vdd_pa vdd_pa sg13_hv_pmos w=0.8u l=0.5u ng=1    $ wider than XMup to recharge the start-up cap
XMup latch latch_b vdd_pa vdd_pa sg13_hv_pmos w=0.5u l=0.5u ng=1    $ weak, so the cascodes win at 2.7 V and 1.08 V

* start-up pull-down
* The pull-down sits on latch, which is in phase with out, and holds it low while
* vdd_ctl is absent. Its gate is tied to vdd_pa, so it draws about 3 uA when enabled
* and nothing when clamped.
XMhold_top latch vdd_pa hold_mid vss sg13_hv_nmos w=0.3u l=10u ng=1    $ two 10 um devices in series keep it weak
XMhold_bottom hold_mid vdd_pa vss vss sg13_hv_nmos w=0.3u l=10u ng=1    $ second half of the stack

* start-up cap
* A fast vdd_pa ramp couples both latch nodes up before the pull-down can act. The cap
* pulls latch_b up with vdd_pa, and the latch then settles clamped on a 10 ns ramp too.
XCstart latch_b vdd_pa cap_cmim w=7u l=7u    $ smallest cap_cmim, several times the latch node, bottom plate on vdd_pa

* out buffer
XMout1_p out_drive1 latch_b vdd_pa vdd_pa sg13_hv_pmos w=1u l=0.45u ng=1    $ light load on the latch
XMout1_n out_drive1 latch_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1    $ low trip point speeds the clamping edge
XMout2_p out_drive2 out_drive1 vdd_pa vdd_pa sg13_hv_pmos w=4u l=0.45u ng=2    $ tapered toward the output stage
XMout2_n out_drive2 out_drive1 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=1    $ tapered toward the output stage
XMout3_p out out_drive2 vdd_pa vdd_pa sg13_hv_pmos w=16u l=0.45u ng=8    $ rise under 2.5 ns into 1 pF at every corner
XMout3_n out out_drive2 vss vss sg13_hv_nmos w=6u l=0.45u ng=4    $ fall under 2 ns into 1 pF at every corner

* outb buffer
XMoutb1_p outb_drive1 latch vdd_pa vdd_pa sg13_hv_pmos w=1u l=0.45u ng=1    $ light load on the latch
XMoutb1_n outb_drive1 latch vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1    $ mid-rail trip point
XMoutb2_p outb_drive2 outb_drive1 vdd_pa vdd_pa sg13_hv_pmos w=4u l=0.45u ng=2    $ tapered toward the output stage
XMoutb2_n outb_drive2 outb_drive1 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=1    $ tapered toward the output stage
XMoutb3_p outb outb_drive2 vdd_pa vdd_pa sg13_hv_pmos w=16u l=0.45u ng=8    $ same drive as out
XMoutb3_n outb outb_drive2 vss vss sg13_hv_nmos w=6u l=0.45u ng=4    $ same drive as out

.ends
