* common-mode S-parameters, 0.1 to 20 GHz

.include $ROOT/circuit/trillium_drive.sp
.include $ROOT/benches/common/supplies.inc

* chain held enabled
VBIAS_EN bias_src 0 {vctl}
VCASC_EN casc_src 0 {vctl}
RBIAS_EN bias_src bias_en 50
RCASC_EN casc_src casc_en 50

* port 1, both pins in phase, 1 V EMF behind 25 ohm
VP1P p1_src_p 0 dc 0 ac 1
VP1N p1_src_n 0 dc 0 ac 1
RP1P p1_src_p rfin_p 50
RP1N p1_src_n rfin_n 50

* port 2, the same
VP2P p2_src_p 0 dc 0 ac 0
VP2N p2_src_n 0 dc 0 ac 0
RP2P p2_src_p rfout_p 50
RP2N p2_src_n rfout_n 50

XDUT rfin_p rfin_n rfout_p rfout_n iref_drv iref_pa bias_en casc_en vdd_pa vdd_ctl 0 trillium_drive

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfin_p rfin_n rfout_p rfout_n

* sweep the coils' centre-tap coupling over its range, nominal first
compose couplings values 0.45 0.3 0.6
let run = 0
while run < 3
  let coupling = couplings[run]
  set tag = "$&run"
  alterparam tank_mid k_ct = $&coupling
  alterparam xfmr_out k_ct = $&coupling
  reset

  * forward
  alter @VP1P[acmag] = 1
  alter @VP1N[acmag] = 1
  alter @VP2P[acmag] = 0
  alter @VP2N[acmag] = 0
  ac dec 400 0.1G 20G
  let v1 = (v(rfin_p)+v(rfin_n))/2
  let v2 = (v(rfout_p)+v(rfout_n))/2
  wrdata fwd_{$tag}.txt v1 v2

  * reverse
  alter @VP1P[acmag] = 0
  alter @VP1N[acmag] = 0
  alter @VP2P[acmag] = 1
  alter @VP2N[acmag] = 1
  ac dec 400 0.1G 20G
  let v1 = (v(rfin_p)+v(rfin_n))/2
  let v2 = (v(rfout_p)+v(rfout_n))/2
  wrdata rev_{$tag}.txt v1 v2
  echo "coupling_$&run = $&coupling"
  let run = run + 1
end
.endc
.end
