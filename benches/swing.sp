* held tone at full swing

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* chain held enabled
VBIAS_EN bias_src 0 {vctl}
VCASC_EN casc_src 0 {vctl}
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* search sweep, -22 dBm available, then 2 dB steps of 20 cycles from 0 to +8 dBm;
* levels under 0 dBm are left out, because the hold is never below 0 dBm
* The sweep stays in the netlist during the hold as well, because its corners
* are breakpoints that set the hold's time points.
.param search = 0
.param drive = 0.894427
VSWEEP sweep 0 pwl(
+ 0.0000n 0.07105 5.7143n 0.07105 5.7343n 0.89443 9.5238n 0.89443
+ 9.5438n 1.12601 13.3333n 1.12601 13.3533n 1.41754 17.1429n 1.41754
+ 17.1629n 1.78457 20.9524n 1.78457 20.9724n 2.24664 24.7619n 2.24664)

* held tone, 30 cycles at -22 dBm for the small-signal gain, then full swing
VHOLD hold 0 pwl(0 0.07105 5.7143n 0.07105 5.7343n {drive} 400n {drive})

* differential source, 100 ohm
BSRC_P src_p 0 v = 0.5*({search}*v(sweep)+(1-{search})*v(hold))*sin(2*pi*5.25e9*time)
BSRC_N src_n 0 v = -0.5*({search}*v(sweep)+(1-{search})*v(hold))*sin(2*pi*5.25e9*time)
RSRC_P src_p rfin_p 50
RSRC_N src_n rfin_n 50

* 100 ohm differential load
RLOAD rfout_p rfout_n 100

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* end of the hold, as in its tran lines, and first check of its early end
* Shell variables reach every plot, where a vector lives in one plot only.
set hold_stop = 105.7143e-9
set hold_check = 35.7143e-9

* search, paused at the end of each step from 0 dBm
* Each pause reads the gain of every step so far in a plot of its own, and
* the search stops at the first step that compresses the gain by 5 dB, so no
* step above it is simulated.
alterparam search = 1
reset
save src_p src_n rfout_p rfout_n
stop when time > 9.5238n
tran 2p 24.7619n 0 2p
set searchplot = $curplot
set found = 0
set next = 1
repeat 5
  delete all
  linearize src_p src_n rfout_p rfout_n
  set checkplot = $curplot
  compose levels values (-22) 0 2 4 6 8
  compose ends values 5.7143e-9 9.5238e-9 13.3333e-9 17.1429e-9 20.9524e-9 24.7619e-9
  let omega = 2*pi*5.25e9
  let vs = v(src_p)-v(src_n)
  let vout = v(rfout_p)-v(rfout_n)
  let gains = levels*0
  let step = 0
  while step le $next
    let last = floor(ends[step]/2e-12) - 1
    let first = last - 952
    let tw = time[$&first,$&last]
    let vsw = vs[$&first,$&last]
    let vow = vout[$&first,$&last]
    let a_in = sqrt(mean(vsw*cos(omega*tw))^2 + mean(vsw*sin(omega*tw))^2)
    let a_out = sqrt(mean(vow*cos(omega*tw))^2 + mean(vow*sin(omega*tw))^2)
    let gains[step] = 20*log10(a_out/a_in)
    let step = step + 1
  end
  let compression = gains[0] - gains
  let this = $next
  let before = this - 1
  let down = compression[this] ge 5
  set down = $&down
  if $down > 0
    * the drive that compresses the gain by 5 dB, between this step and the one before
    let full_dbm = 0
    if this > 1
      let full_dbm = levels[before] + (5 - compression[before])*(levels[this] - levels[before])/(compression[this] - compression[before])
    end
    set full = $&full_dbm
    set found = 1
  end
  let after = this + 1
  set next = $&after
  if after < 6
    let pause = ends[after]
    set pause = $&pause
  end
  setplot $searchplot
  destroy $checkplot
  if $found = 1
    break
  end
  if $next = 6
    break
  end
  stop when time > $pause
  resume
end
if $found = 0
  echo "swing: the gain never compresses by 5 dB up to +8 dBm available"
  quit 1
end
if $next = 2
  echo "swing: the gain is 5 dB down at 0 dBm already"
else
  echo "swing_5db_dbm = $full"
end

* hold at the 5 dB drive, not under 0 dBm, paused for the first check
let hold_dbm = $full
if hold_dbm < 0
  let hold_dbm = 0
end
let amplitude = 0.894427*10^(hold_dbm/20)
echo "swing_drive_dbm = $&hold_dbm"
alterparam search = 0
alterparam drive = $&amplitude
reset
save src_p src_n rfout_p rfout_n xdut.drv_d_p xdut.drv_d_n xdut.pa_d_p xdut.pa_d_n xdut.xdrv.src_p xdut.xdrv.src_n xdut.xpa.src_p xdut.xpa.src_n xdut.xdrv.casc_gate xdut.xpa.casc_gate
delete all
stop when time > $hold_check
tran 2p 105.7143n 0 2p

* end the hold once the peaks repeat
* From 30 ns into the hold, every 5 ns, the lv and hv peaks of the last 15 ns
* are set against those of the 15 ns before, on the post script's 2 ps grid.
* The hold ends when both agree within 0.5 mV at two checks in a row, and runs
* its full 100 ns otherwise.
set holdplot = $curplot
let check = $hold_check
let streak = 0
let round = 0
while round < 20
  let tnow = time[length(time)-1]
  if tnow > $hold_stop - 1e-12
    break
  end
  set tnowv = $&tnow
  linearize xdut.drv_d_p xdut.drv_d_n xdut.pa_d_p xdut.pa_d_n xdut.xdrv.src_p xdut.xdrv.src_n xdut.xpa.src_p xdut.xpa.src_n
  set peakplot = $curplot
  let lv_drv = (v(xdut.xdrv.src_p)+v(xdut.xdrv.src_n)+mag(v(xdut.xdrv.src_p)-v(xdut.xdrv.src_n)))/2
  let lv_pa = (v(xdut.xpa.src_p)+v(xdut.xpa.src_n)+mag(v(xdut.xpa.src_p)-v(xdut.xpa.src_n)))/2
  let lv = (lv_drv+lv_pa+mag(lv_drv-lv_pa))/2
  let hv_drv = (v(xdut.drv_d_p)-v(xdut.xdrv.src_p)+v(xdut.drv_d_n)-v(xdut.xdrv.src_n)+mag(v(xdut.drv_d_p)-v(xdut.xdrv.src_p)-v(xdut.drv_d_n)+v(xdut.xdrv.src_n)))/2
  let hv_pa = (v(xdut.pa_d_p)-v(xdut.xpa.src_p)+v(xdut.pa_d_n)-v(xdut.xpa.src_n)+mag(v(xdut.pa_d_p)-v(xdut.xpa.src_p)-v(xdut.pa_d_n)+v(xdut.xpa.src_n)))/2
  let hv = (hv_drv+hv_pa+mag(hv_drv-hv_pa))/2
  let late = (time gt ($tnowv - 15e-9))*(time le $tnowv)
  let before = (time gt ($tnowv - 30e-9))*(time le ($tnowv - 15e-9))
  let lv_change = mag(vecmax(lv*late-9*(1-late)) - vecmax(lv*before-9*(1-before)))
  let hv_change = mag(vecmax(hv*late-9*(1-late)) - vecmax(hv*before-9*(1-before)))
  let settled = (lv_change le 5e-4)*(hv_change le 5e-4)
  set settled = $&settled
  setplot $holdplot
  destroy $peakplot
  if $settled > 0
    let streak = streak + 1
  else
    let streak = 0
  end
  if streak > 1
    break
  end
  let check = check + 5e-9
  delete all
  stop when time > $&check
  resume
  let round = round + 1
end
let tend = time[length(time)-1]
let full = tend gt ($hold_stop - 1e-12)
let hold_ns = (tend - 5.7142857e-9)*1e9
set tendv = $&tend
set full = $&full
set holdns = $&hold_ns
delete all

* uniform samples for the post script
linearize src_p src_n rfout_p rfout_n xdut.drv_d_p xdut.drv_d_n xdut.pa_d_p xdut.pa_d_n xdut.xdrv.src_p xdut.xdrv.src_n xdut.xpa.src_p xdut.xpa.src_n xdut.xdrv.casc_gate xdut.xpa.casc_gate
let vs = v(src_p)-v(src_n)
let vout = v(rfout_p)-v(rfout_n)
let lv_drv_p = v(xdut.xdrv.src_p)
let lv_drv_n = v(xdut.xdrv.src_n)
let lv_pa_p = v(xdut.xpa.src_p)
let lv_pa_n = v(xdut.xpa.src_n)
let hv_drv_p = v(xdut.drv_d_p)-v(xdut.xdrv.src_p)
let hv_drv_n = v(xdut.drv_d_n)-v(xdut.xdrv.src_n)
let hv_pa_p = v(xdut.pa_d_p)-v(xdut.xpa.src_p)
let hv_pa_n = v(xdut.pa_d_n)-v(xdut.xpa.src_n)
let casc_drv = v(xdut.xdrv.casc_gate)
let casc_pa = v(xdut.xpa.casc_gate)

* cut the grid at the last simulated point of an early end
* linearize fills its grid up to the tran stop time, past the data of a
* paused run, so those samples are dropped.
if $full = 0
  let keep = floor($tendv/2e-12)
  let time = time[0,$&keep]
  let vs = vs[0,$&keep]
  let vout = vout[0,$&keep]
  let lv_drv_p = lv_drv_p[0,$&keep]
  let lv_drv_n = lv_drv_n[0,$&keep]
  let lv_pa_p = lv_pa_p[0,$&keep]
  let lv_pa_n = lv_pa_n[0,$&keep]
  let hv_drv_p = hv_drv_p[0,$&keep]
  let hv_drv_n = hv_drv_n[0,$&keep]
  let hv_pa_p = hv_pa_p[0,$&keep]
  let hv_pa_n = hv_pa_n[0,$&keep]
  let casc_drv = casc_drv[0,$&keep]
  let casc_pa = casc_pa[0,$&keep]
  setscale time
end
wrdata swing.txt vs vout lv_drv_p lv_drv_n lv_pa_p lv_pa_n hv_drv_p hv_drv_n hv_pa_p hv_pa_n casc_drv casc_pa
let points = length(vout)
echo "swing_points = $&points"
echo "swing_hold_ns = $holdns"
.endc
.end
