* device curves for sizing

* lv common-source device, drain at its resting level
XMlv lv_d lv_g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Vlvd lv_d 0 0.6
Vlvg lv_g 0 0

* hv cascode device, source lifted to 0.6 V, body at ground
XMhv hv_d hv_g hv_s 0 sg13_hv_nmos w=10u l=0.45u ng=4
Vhvd hv_d 0 {vdd}
Vhvs hv_s 0 0.6
Vhvg hv_g 0 0.6

* hv cascode device, source and body at ground
XMhv0 hv0_d hv0_g 0 0 sg13_hv_nmos w=10u l=0.45u ng=4
Vhv0d hv0_d 0 1.4
Vhv0g hv0_g 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep lv gate
dc Vlvg 0.2 1.2 5m
let id_lv = -i(Vlvd)/10
let gmid_lv = deriv(-i(Vlvd))/(-i(Vlvd))
let vgs_lv = v(lv_g)
wrdata curves_lv.txt id_lv gmid_lv

* sweep hv gate above its lifted source
dc Vhvg 0.9 2.5 5m
let id_hv = -i(Vhvd)/10
let gmid_hv = deriv(-i(Vhvd))/(-i(Vhvd))
wrdata curves_hv.txt id_hv gmid_hv

* sweep hv gate without body effect
dc Vhv0g 0.3 1.9 5m
let id_hv0 = -i(Vhv0d)/10
wrdata curves_hv0.txt id_hv0
let points = length(id_hv0)
echo "points = $&points"
.endc
.end
