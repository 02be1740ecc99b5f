* common-mode kick into both outputs

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* chain held enabled
VBIAS_EN bias_src 0 {vctl}
VCASC_EN casc_src 0 {vctl}
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* input tone, off or near the input P1dB (-6 dBm available)
.param drive = 0
BSRC_P src_p 0 v = 0.5*{drive}*sin(2*pi*5.25e9*time)
BSRC_N src_n 0 v = -0.5*{drive}*sin(2*pi*5.25e9*time)
RSRC_P src_p rfin_p 50
RSRC_N src_n rfin_n 50

* 100 ohm differential load and the pads
.param cpad = 0
RLOAD rfout_p rfout_n 100
CPAD_P rfout_p 0 {cpad}
CPAD_N rfout_n 0 {cpad}

* 2 mA for 100 ps into each output at 20 ns
.param kick = 2m
IKICK_P 0 rfout_p pwl(0 0 20n 0 20.02n {kick} 20.12n {kick} 20.14n 0)
IKICK_N 0 rfout_n pwl(0 0 20n 0 20.02n {kick} 20.12n {kick} 20.14n 0)

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.pa_d_p xdut.pa_d_n rfout_p rfout_n

* kick with each pad capacitance, then at the P1dB drive with 0.3 pF, and the
* same drive without the kick, which the post script takes from the kicked run
compose pads values 0 0.3p 0.75p 1.5p 0.3p 0.3p
compose drives values 0 0 0 0 0.44828 0.44828
compose kicks values 2m 2m 2m 2m 2m 0
let run = 0
while run < 6
  let pad = pads[run]
  let level = drives[run]
  let amount = kicks[run]
  set tag = "$&run"
  alterparam cpad = $&pad
  alterparam drive = $&level
  alterparam kick = $&amount
  reset
  tran 2p 80n 0 2p
  linearize
  let drains = (v(xdut.pa_d_p)+v(xdut.pa_d_n))/2
  let pins = (v(rfout_p)+v(rfout_n))/2
  wrdata kick_{$tag}.txt drains pins
  echo "pad_$&run = $&pad"
  let run = run + 1
end
.endc
.end
