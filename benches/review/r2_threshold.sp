* r2_threshold: constant-current thresholds at tt 25 C
* run: mkdir -p build/review && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/ && cd build/review && PDK=ihp-sg13g2 ngspice -b ../../benches/review/r2_threshold.sp
* ============================================================================
* r2_threshold.sp    constant-current thresholds of the tree and pull-down
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.param vdd = 1.20
.temp 25
.option noinit

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------

* pull-down NMOS 0.74/0.13, source and bulk on 0
XN   nd  ng  0    0    sg13_lv_nmos w=0.74u l=0.13u
VND  nd  0   0.05
VNG  ng  0   0

* tree PMOS 0.6/0.13, source and bulk on vdd
XP   pd  pg  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
VDD  vdd 0   {vdd}
VPD  pd  0   {vdd - 0.05}
VPG  pg  0   {vdd}

* ----------------------------------------------------------------------------
* Sweeps and results
* ----------------------------------------------------------------------------

.control
set num_threads = 1

let supply  = 1.20
let ntarget = 100n * 0.74 / 0.13
let ptarget = 100n * 0.60 / 0.13
let ntarget_na = ntarget / 1n
let ptarget_na = ptarget / 1n
echo ntarget_na = $&ntarget_na
echo ptarget_na = $&ptarget_na

* drain 0.05 V from the source
dc VNG 0 1.2 1m
let idn = -i(VND)
meas dc vtn_lin find v(ng) when idn = ntarget

dc VPG 1.2 0 -1m
let idp = i(VPD)
meas dc pg_lin find v(pg) when idp = ptarget
let vtp_lin = supply - pg_lin
echo vtp_lin = $&vtp_lin

* drain at the far rail
alter VND dc = 1.2
alter VPD dc = 0
dc VNG 0 1.2 1m
let idn = -i(VND)
meas dc vtn_sat find v(ng) when idn = ntarget

dc VPG 1.2 0 -1m
let idp = i(VPD)
meas dc pg_sat find v(pg) when idp = ptarget
let vtp_sat = supply - pg_sat
echo vtp_sat = $&vtp_sat
.endc

.end
