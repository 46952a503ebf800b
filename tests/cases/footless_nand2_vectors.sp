* footless_nand2_vectors.sp    vector run of the osc_footless_nand2_1 schematic
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.param vdd = 1.20
.temp 25
.option noinit

* The netlist path holds from a run folder build/vectors/<corner>/. The
* runner writes the full path into its copy of the deck.
.include ../../spice/osc_footless_nand2_1.spice

* ----------------------------------------------------------------------------
* Cell and loads
* ----------------------------------------------------------------------------

X1 a a_n b b_n p y y_n vdd 0 osc_footless_nand2_1
CY  y   0 5f
CYN y_n 0 5f

* ----------------------------------------------------------------------------
* Supply and vectors
* ----------------------------------------------------------------------------

* Each value (A,B) = 00, 01, 10, 11 takes three 2 ns phases from 2 ns on:
* P falls, the rails of the value rise, P rises. The rails fall 100 ps after
* P rises, so that they fall only while P is high.
VDD  vdd 0 {vdd}
VP   p   0 PWL(0 {vdd} 2n {vdd} 2.05n 0 6n 0 6.05n {vdd}
+                      8n {vdd} 8.05n 0 12n 0 12.05n {vdd}
+                      14n {vdd} 14.05n 0 18n 0 18.05n {vdd}
+                      20n {vdd} 20.05n 0 24n 0 24.05n {vdd})
VA   a   0 PWL(0 0 16n 0 16.05n {vdd} 18.1n {vdd} 18.15n 0
+                  22n 0 22.05n {vdd} 24.1n {vdd} 24.15n 0)
VAN  a_n 0 PWL(0 0 4n 0 4.05n {vdd} 6.1n {vdd} 6.15n 0
+                  10n 0 10.05n {vdd} 12.1n {vdd} 12.15n 0)
VB   b   0 PWL(0 0 10n 0 10.05n {vdd} 12.1n {vdd} 12.15n 0
+                  22n 0 22.05n {vdd} 24.1n {vdd} 24.15n 0)
VBN  b_n 0 PWL(0 0 4n 0 4.05n {vdd} 6.1n {vdd} 6.15n 0
+                  16n 0 16.05n {vdd} 18.1n {vdd} 18.15n 0)

* ----------------------------------------------------------------------------
* Run and results
* ----------------------------------------------------------------------------

.control
set num_threads = 1
tran 5p 26n

let limit  = 0.1
let supply = v(vdd)[length(v(vdd)) - 1]
let half   = supply / 2

* expected Y and Y_N per value 00 01 10 11
compose y_expected  values 1 1 1 0
compose yn_expected values 0 0 0 1

let k = 0
foreach value 00 01 10 11
  let t_eval      = (6 * k + 6) * 1n - 20p
  let t_precharge = (6 * k + 8) * 1n - 20p
  meas tran y_eval       find v(y)   at = $&t_eval
  meas tran yn_eval      find v(y_n) at = $&t_eval
  meas tran y_precharge  find v(y)   at = $&t_precharge
  meas tran yn_precharge find v(y_n) at = $&t_precharge

  let worst = abs(y_eval - y_expected[k] * supply)
  let deviation = abs(yn_eval - yn_expected[k] * supply)
  if deviation gt worst
    let worst = deviation
  end
  if y_precharge gt worst
    let worst = y_precharge
  end
  if yn_precharge gt worst
    let worst = yn_precharge
  end
  let worst = worst / supply
  let ok = worst lt limit

  echo value $value y_eval = $&y_eval yn_eval = $&yn_eval y_precharge = $&y_precharge yn_precharge = $&yn_precharge worst = $&worst ok = $&ok
  let k = k + 1
end

* Y_N rise and fall of value 11, each from its rail at 50 %
meas tran yn_rise trig v(a) val = $&half rise = 2 targ v(y_n) val = $&half rise = 1
meas tran yn_fall trig v(a) val = $&half fall = 2 targ v(y_n) val = $&half fall = 1
let yn_rise_ps = yn_rise / 1p
let yn_fall_ps = yn_fall / 1p
echo delay yn_rise_ps = $&yn_rise_ps yn_fall_ps = $&yn_fall_ps
echo end supply = $&supply
.endc

.end
