* aoi21_charge_sharing: droop of DN and DP when the rail at the node rises first
* run: mkdir -p build/review && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/ && cd build/review && PDK=ihp-sg13g2 ngspice -b ../../benches/review/aoi21_charge_sharing.sp
* ============================================================================
* aoi21_charge_sharing.sp    inner-node charge sharing of the AOI21
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.param vdd = 1.20
.temp 25
.include ../extracted/osc_footless_aoi21_1.spice
.include ../extracted/osc_footless_nand2_1.spice

VDD  vdd  0    {vdd}
VSS  vss  0    0
VP   p    vss  PWL(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 8n 0)

* first evaluation discharges SN, SP and the NAND2's SN; the second raises
* only the rail at the node: B1_N with A1_N and A2_N low, A1 with A2 and B1 low
VA1N a1n  vss  PWL(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0)
VA2N a2n  vss  0
VB1N b1n  vss  PWL(0 0 5.2n 0 5.25n {vdd})
VA1  a1   vss  PWL(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0 5.2n 0 5.25n {vdd})
VA2  a2   vss  PWL(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0)
VB1  b1   vss  0
XAOI a1 a1n a2 a2n b1 b1n p y yn vdd vss osc_footless_aoi21_1
CY   y    vss  10f
CYN  yn   vss  10f

* NAND2 for comparison: A alone in the second evaluation
VNA  na   vss  PWL(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0 5.2n 0 5.25n {vdd})
VNB  nb   vss  PWL(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0)
XN   na 0 nb 0 p ny nyn vdd vss osc_footless_nand2_1
CNY  ny   vss  10f
CNYN nyn  vss  10f

.tran 1p 8n
.meas tran sn_before  FIND v(xaoi.sn) AT=5.1n
.meas tran dn_min     MIN  v(xaoi.dn) FROM=5.2n TO=8n
.meas tran y_max      MAX  v(y)       FROM=5.2n TO=8n
.meas tran sp_before  FIND v(xaoi.sp) AT=5.1n
.meas tran dp_min     MIN  v(xaoi.dp) FROM=5.2n TO=8n
.meas tran yn_max     MAX  v(yn)      FROM=5.2n TO=8n
.meas tran nand2_dp_min  MIN v(xn.dp) FROM=5.2n TO=8n
.meas tran nand2_yn_max  MAX v(nyn)   FROM=5.2n TO=8n
.end
