Mulra model blocks: replica drain difference, core against I1, calibrated gain
* The model bench writes this deck into its run folder behind the corner's
* header and cells. Every line that the bench reads starts with "block".

.include benches/lna_fixture.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

vsource source_emf 0 dc 0 ac 1
rsource source_emf rf_in 50

* temperature as a voltage, for the source noise
btemperature temperature 0 v=temper

* bias_trim copy on its own reference source, for the reference current
vcopy_vdd copy_vdd 0 {vdd}
vcopy_vref copy_vref_src 0 1.0
rcopy_vref copy_vref_src copy_vref 100
xbias_copy copy_vref 0 0 0 0 0 copy_vdd copy_vdd copy_vbias copy_vcg copy_itail copy_itail_cmp copy_vdd 0
+ bias_trim
xcopy_tail_load copy_itail_cmp copy_itail_cmp 0 0 sg13_lv_nmos w=12u l=4u ng=2

.control
* calibrated transistor gain at the held code
op
let i1_ma = 1e3 * i(l.xrf.xls.l1)
let reference_ua = -1e6 * i(vcopy_vref)
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
echo block held code $trim_code i1_ma $&i1_ma
echo block reference_ua $&reference_ua
echo block kelvin $kelvin
ac lin 1 2.44G 2.44G
let gain_db = db(v(mix_gate) / v(rf_in))
echo block transistor_gain_db $&gain_db

* replica drain difference and tap step at every code
set code_value = 0
repeat 32
  alterparam ts_code = $code_value
  alterparam ts_rep = 1
  reset
  op
  let drain_mv = 1e3 * (v(ts_dp) - v(ts_dn))
  let step_mv = 1e3 * (v(ts_sp) - v(ts_sn))
  echo block replica code $code_value drain_mv $&drain_mv step_mv $&step_mv
  let code_next = $code_value + 1
  set code_value = $&code_next
end

* core current, gm, gain and noise figure over the trim range, search done
foreach code_value 0 4 8 12 16 20 24 28 31
  alterparam ts_code = $code_value
  alterparam ts_rep = 0
  reset
  op
  let i1_ma = 1e3 * i(l.xrf.xls.l1)
  set i1_ma = "$&i1_ma"
  ac lin 1 10MEG 10MEG
  let gm_ms = 1e3 * mag(i(l.xrf.xls.l1)) / mag(v(xrf.gate) - v(xrf.src))
  set gm_ms = "$&gm_ms"
  ac lin 1 2.44G 2.44G
  let gain_db = db(v(mix_gate) / v(rf_in))
  set gain_db = "$&gain_db"
  noise v(mix_gate) vsource lin 1 2.44G 2.44G
  let boltzmann = 1.380649e-23
  let source_noise = 4 * boltzmann * $kelvin * 50
  let excess = inoise_spectrum^2 - source_noise
  let nf_db = 10 * log10(1 + excess / (4 * boltzmann * 290 * 50))
  echo block core code $code_value i1_ma $i1_ma gm_ms $gm_ms gain_db $gain_db nf_db $&nf_db
end
rusage time
.endc
.end
