Mulra model blocks: replica drain difference, core against I1, calibrated gain, bypass network
* The model bench writes this deck into its run folder behind the corner's
* header and cells. Every line that the bench reads starts with "block".

* RF path, amplifying or in bypass
.include benches/rf_path.inc
.param rf_bypass=0
vrf_core_on rf_core_on_src 0 {vdd*(1-rf_bypass)}
rrf_core_on rf_core_on_src rf_core_on 1k
vrf_byp_on rf_byp_on_src 0 {vdd*rf_bypass}
rrf_byp_on rf_byp_on_src rf_byp_on 1k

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

* Bypass network blocks, two copies of the RF path apart from the one above, loaded last.
* Pad side: bypass on, core off, the tank held at AC ground by its supply source, 1 A into
* the input. Tank: core off, bypass path open, M1's gate at 0 V, 1 A into rf_out.
.param bypass_blocks=0
.if (bypass_blocks == 1)
vbp_zero bp_zero 0 0
vbp_pad_core bp_pad_core_src 0 0
rbp_pad_core bp_pad_core_src bp_pad_core 1k
vbp_pad_byp bp_pad_byp_src 0 {vdd}
rbp_pad_byp bp_pad_byp_src bp_pad_byp 1k
xbp_pad bp_pad_in bp_pad_out bp_zero bp_zero bp_pad_core bp_pad_byp vdd 0 mulra_rf
xbp_pad_mixer bp_pad_out bp_pad_mix vb vdd 0 mixer_input
ibp_pad 0 bp_pad_in dc 0 ac 1
rbp_pad_in bp_pad_in 0 100meg
vbp_pad_hold bp_pad_out 0 dc {vdd} ac 0

vbp_tank_core bp_tank_core_src 0 0
rbp_tank_core bp_tank_core_src bp_tank_core 1k
vbp_tank_byp bp_tank_byp_src 0 0
rbp_tank_byp bp_tank_byp_src bp_tank_byp 1k
xbp_tank bp_tank_in bp_tank_out bp_zero bp_zero bp_tank_core bp_tank_byp vdd 0 mulra_rf
xbp_tank_mixer bp_tank_out bp_tank_mix vb vdd 0 mixer_input
ibp_tank 0 bp_tank_out dc 0 ac 1
rbp_tank_in bp_tank_in 0 100meg
.endif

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

* transistor bypass gain and noise figure at the held code, and the bypass network's blocks
alterparam ts_code = $trim_code
alterparam rf_bypass = 1
alterparam bypass_blocks = 1
reset
op
ac lin 1 2.44G 2.44G
let gain_db = db(v(mix_gate) / v(rf_in))
echo block bypass_gain_db $&gain_db

* Lg from its own voltage and current, the pad's shunt from the current left after the
* series path, which alone reaches the held tank
let lg_current = i(l.xbp_pad.xlg.l1)
let series_current = i(vbp_pad_hold)
let pad = v(xbp_pad.gate_in)
let lg_ohm = (v(bp_pad_in) - pad) / lg_current
let shunt_ms = 1e3 * (lg_current - series_current) / pad
let series_ohm = pad / series_current
let tank_ohm = v(bp_tank_out)
let mixer_ratio = v(bp_tank_mix) / v(bp_tank_out)
let re_value = real(lg_ohm)
let im_value = imag(lg_ohm)
echo block bypass_lg_ohm $&re_value $&im_value
let re_value = real(shunt_ms)
let im_value = imag(shunt_ms)
echo block bypass_shunt_ms $&re_value $&im_value
let re_value = real(series_ohm)
let im_value = imag(series_ohm)
echo block bypass_series_ohm $&re_value $&im_value
let re_value = real(tank_ohm)
let im_value = imag(tank_ohm)
echo block bypass_tank_ohm $&re_value $&im_value
let re_value = real(mixer_ratio)
let im_value = imag(mixer_ratio)
echo block bypass_mixer_ratio $&re_value $&im_value

noise v(mix_gate) vsource lin 1 2.44G 2.44G
let boltzmann = 1.380649e-23
let source_noise = 4 * boltzmann * $kelvin * 50
let excess = inoise_spectrum^2 - source_noise
let nf_db = 10 * log10(1 + excess / (4 * boltzmann * 290 * 50))
echo block bypass_nf_db $&nf_db
rusage time
.endc
.end
