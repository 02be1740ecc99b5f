* cascode-gate generator output at rest, chain enabled, no drive

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* chain held enabled, as in the swing and P1dB benches
VBIAS_EN bias_src 0 {vctl}
VCASC_EN casc_src 0 {vctl}
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* ports terminated, no drive
RSRC_P rfin_p 0 50
RSRC_N rfin_n 0 50
RLOAD rfout_p rfout_n 100

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.control
set num_threads=1
op
let casc_pa_v = v(xdut.xpa.casc_gate)
let casc_drv_v = v(xdut.xdrv.casc_gate)
echo "casc_pa_v = $&casc_pa_v"
echo "casc_drv_v = $&casc_drv_v"
.endc
.end
