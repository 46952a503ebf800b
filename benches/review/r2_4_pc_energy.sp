* r2_4_pc_energy: supply energy of osc_footless_nand2_1 at the evaluation edge
* run: mkdir -p build/review && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/ && cd build/review && PDK=ihp-sg13g2 ngspice -b ../../benches/review/r2_4_pc_energy.sp
* ============================================================================
* r2_4_pc_energy.sp    supply energy when P falls on the spacer
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.param vdd = 1.20
.temp 25
.option noinit

* The path holds from build/review and from benches/review alike.
.include ../../build/extracted/osc_footless_nand2_1.spice

* ----------------------------------------------------------------------------
* Cell and loads
* ----------------------------------------------------------------------------

X1   a  a_n  b  b_n  p  y  y_n  vdd  0  osc_footless_nand2_1
CY   y    0  5f
CYN  y_n  0  5f

* ----------------------------------------------------------------------------
* Supply and evaluation edge
* ----------------------------------------------------------------------------

* Every rail stays at 0. P falls at 1 ns with a 50 ps ramp.
VDD  vdd  0  {vdd}
VP   p    0  PWL(0 {vdd} 1n {vdd} 1.05n 0)
VA   a    0  0
VAN  a_n  0  0
VB   b    0  0
VBN  b_n  0  0

* ----------------------------------------------------------------------------
* Run and results
* ----------------------------------------------------------------------------

.control
set num_threads = 1
tran 1p 4n 0 1p

let supply = 1.20
let start  = 0.95n
let finish = 3n
let tail   = 2.9n
let gates  = 80
let budget = 780
let idd    = -i(VDD)

* window charge and the static part of it
meas tran q_window integ idd from = start to = finish
meas tran i_before find  idd at = start

* The supply current rings by about 15 nA from step to step under the
* trapezoidal rule, so the current at the end is an average over 100 ps.
meas tran i_tail   avg   idd from = tail to = finish
let q_fc        = q_window / 1f
let energy_fj   = supply * q_window / 1f
let static_fc   = i_before * (finish - start) / 1f
let i_tail_na   = i_tail / 1n
echo q_fc = $&q_fc
echo energy_fj = $&energy_fj
echo static_fc = $&static_fc
echo i_tail_na = $&i_tail_na

* FO4 chain of 80 gates against its estimate
let chain_fj    = gates * energy_fj
let chain_ratio = chain_fj / budget
echo chain_energy_fj = $&chain_fj
echo chain_ratio = $&chain_ratio

* PC nodes at the end of the window
meas tran pc_a   find v(x1.pc_a)   at = finish
meas tran pc_a_n find v(x1.pc_a_n) at = finish
meas tran pc_b   find v(x1.pc_b)   at = finish
meas tran pc_b_n find v(x1.pc_b_n) at = finish
.endc

.end
