* lvl_shift delay and power-up clamp

* The loads are those of XLS_CASC, whose outputs drive more gate than those of
* XLS_BIAS and whose path has the tighter wake-up budget, so it sets the delay.
* Each load is the summed width of the gates in drv_core and pa_core, as hv
* devices of the chain's length, and the chain's 40 fF wire estimate.
.subckt casc_loads on off vdd_pa vss
XMON_N vss on vss vss sg13_hv_nmos w=30u l=0.45u
XMON_P vdd_pa on vdd_pa vdd_pa sg13_hv_pmos w=20u l=0.45u
XMOFF_N vss off vss vss sg13_hv_nmos w=30u l=0.45u
XMOFF_P vdd_pa off vdd_pa vdd_pa sg13_hv_pmos w=60u l=0.45u
CWIRE_ON on vss 40f
CWIRE_OFF off vss 40f
.ends casc_loads

* delay copy, supplies up by 50 ns, enable high from 100 to 200 ns
VDD_PA vdd_pa 0 pwl(0 0 50n {vdd})
VDD_CTL vdd_ctl 0 pwl(0 0 50n {vctl})
VEN en 0 pwl(0 0 100n 0 100.1n {vctl} 200n {vctl} 200.1n 0)
XBUF in en vdd_ctl 0 sg13g2_buf_2
XDUT in out outb vdd_ctl vdd_pa 0 lvl_shift
XLOAD out outb vdd_pa 0 casc_loads

* clamp copies, vdd_ctl absent, vdd_pa ramped in 10 ns and in 1 us
VDD_PA_FAST vdd_pa_fast 0 pwl(0 0 10n {vdd})
VDD_PA_SLOW vdd_pa_slow 0 pwl(0 0 1u {vdd})
VDD_CTL_OFF vdd_ctl_off 0 0
XBUF_FAST in_fast vdd_ctl_off vdd_ctl_off 0 sg13g2_buf_2
XBUF_SLOW in_slow vdd_ctl_off vdd_ctl_off 0 sg13g2_buf_2
XFAST in_fast out_fast outb_fast vdd_ctl_off vdd_pa_fast 0 lvl_shift
XSLOW in_slow out_slow outb_slow vdd_ctl_off vdd_pa_slow 0 lvl_shift
XLOAD_FAST out_fast outb_fast vdd_pa_fast 0 casc_loads
XLOAD_SLOW out_slow outb_slow vdd_pa_slow 0 casc_loads

.options method=gear reltol=1e-4
.control
set num_threads=1
save in out outb vdd_pa vdd_ctl out_fast outb_fast out_slow outb_slow
tran 10p 1.2u 0 50p

* delays at half swing, each against its own supply
let in_half = vecmax(v(vdd_ctl))/2
let out_half = vecmax(v(vdd_pa))/2
let out_rise = -1
let out_fall = -1
let outb_rise = -1
let outb_fall = -1
meas tran out_rise trig v(in) val=$&in_half rise=1 td=60n targ v(out) val=$&out_half rise=1 td=60n
meas tran out_fall trig v(in) val=$&in_half fall=1 td=60n targ v(out) val=$&out_half fall=1 td=60n
meas tran outb_fall trig v(in) val=$&in_half rise=1 td=60n targ v(outb) val=$&out_half fall=1 td=60n
meas tran outb_rise trig v(in) val=$&in_half fall=1 td=60n targ v(outb) val=$&out_half rise=1 td=60n

* print the worst only when all four were measured
let delays = vector(4)
let delays[0] = out_rise
let delays[1] = out_fall
let delays[2] = outb_rise
let delays[3] = outb_fall
if vecmin(delays) > 0
  let delay_ns = 1e9*vecmax(delays)
  let out_rise_ns = 1e9*out_rise
  let out_fall_ns = 1e9*out_fall
  let outb_rise_ns = 1e9*outb_rise
  let outb_fall_ns = 1e9*outb_fall
  echo "out_rise_ns = $&out_rise_ns"
  echo "out_fall_ns = $&out_fall_ns"
  echo "outb_rise_ns = $&outb_rise_ns"
  echo "outb_fall_ns = $&outb_fall_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "lvl_shift: a delay was not measured, so delay_ns is left out"
end

* highest out over both ramps, and outb at the end of each
let clamp_fast_v = vecmax(v(out_fast))
let clamp_slow_v = vecmax(v(out_slow))
let clamp_v = max(clamp_fast_v, clamp_slow_v)
let outb_fast_end_v = v(outb_fast)[length(time) - 1]
let outb_slow_end_v = v(outb_slow)[length(time) - 1]
echo "clamp_fast_v = $&clamp_fast_v"
echo "clamp_slow_v = $&clamp_slow_v"
echo "outb_fast_end_v = $&outb_fast_end_v"
echo "outb_slow_end_v = $&outb_slow_end_v"
echo "clamp_v = $&clamp_v"
.endc
.end
