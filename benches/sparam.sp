* differential S-parameters, 0.1 to 20 GHz

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* chain held enabled
VBIAS_EN bias_src 0 {vctl}
VCASC_EN casc_src 0 {vctl}
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* port 1, 1 V differential EMF behind 100 ohm
VP1P p1_src_p 0 dc 0 ac 0.5
VP1N p1_src_n 0 dc 0 ac 0.5 180
RP1P p1_src_p rfin_p 50
RP1N p1_src_n rfin_n 50

* port 2, the same
VP2P p2_src_p 0 dc 0 ac 0
VP2N p2_src_n 0 dc 0 ac 0 180
RP2P p2_src_p rfout_p 50
RP2N p2_src_n rfout_n 50

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfin_p rfin_n rfout_p rfout_n

* forward
ac dec 400 0.1G 20G
let v1 = v(rfin_p)-v(rfin_n)
let v2 = v(rfout_p)-v(rfout_n)
let vop = v(rfout_p)
let von = v(rfout_n)
wrdata fwd.txt v1 v2 vop von

* reverse
alter @VP1P[acmag] = 0
alter @VP1N[acmag] = 0
alter @VP2P[acmag] = 0.5
alter @VP2N[acmag] = 0.5
ac dec 400 0.1G 20G
let v1 = v(rfin_p)-v(rfin_n)
let v2 = v(rfout_p)-v(rfout_n)
wrdata rev.txt v1 v2
let points = length(v1)
echo "sparam_points = $&points"
.endc
.end
