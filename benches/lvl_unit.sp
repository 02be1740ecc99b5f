* level shifter unit check at typical

* Run ngspice from benches/ with the kit's .spiceinit beside this deck. The library and
* standard-cell names below resolve through the source path that it sets.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuit/lvl_shift.sp
.temp 27
.option method=gear reltol=1e-4

* ramp the supplies from zero
Vpa vdd_pa 0 pwl(0 0 50n 2.5)
Vctl vdd_ctl 0 pwl(0 0 50n 1.2)
Vbuf vdd_buf 0 pwl(0 0 50n 1.2)

* drive the input through the kit buffer
Vdrive drive 0 pwl(0 0 100n 0 100.1n 1.2 200n 1.2 200.1n 0)
Xbuf in drive vdd_buf 0 sg13g2_buf_2

* load each output with 1 pF of gates
Xshift in out outb vdd_ctl vdd_pa 0 lvl_shift
Cload_out out 0 1p
Cload_outb outb 0 1p

.control
set num_threads=1
save v(in) v(out) v(outb)
echo "lvl_unit: transient at tt, 2.5 V, 1.2 V, 27 C"
tran 2p 300n

* measure delays at half swing
* Skip the first rise of outb, which comes with the supply ramp.
meas tran delay_out_rise trig v(in) val=0.6 rise=1 targ v(out) val=1.25 rise=1
meas tran delay_out_fall trig v(in) val=0.6 fall=1 targ v(out) val=1.25 fall=1
meas tran delay_outb_fall trig v(in) val=0.6 rise=1 targ v(outb) val=1.25 fall=1
meas tran delay_outb_rise trig v(in) val=0.6 fall=1 targ v(outb) val=1.25 rise=1 td=150n

* measure edges from 10 to 90 percent
meas tran rise_out trig v(out) val=0.25 rise=1 targ v(out) val=2.25 rise=1
meas tran fall_out trig v(out) val=2.25 fall=1 targ v(out) val=0.25 fall=1
meas tran rise_outb trig v(outb) val=0.25 rise=1 td=150n targ v(outb) val=2.25 rise=1 td=150n
meas tran fall_outb trig v(outb) val=2.25 fall=1 targ v(outb) val=0.25 fall=1
.endc
.end
