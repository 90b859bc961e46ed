* S-parameter figures: worst S11, least Rollett K, noise match, input resonance

* The deck sets two ports (port 1 at the input, port 2 at the output, 50 ohm)
* and a node temperature that reads the run's temperature in C before this
* block. The noise figures are re-referred from the run's temperature to 290 K.
.control
* worst input match in band
sp lin 17 2.40G 2.48G
let s11_db = db(s_1_1)
let s11_max_db = vecmax(s11_db)
print s11_max_db

* least Rollett K, 0.1 to 10 GHz
sp dec 40 0.1G 10G
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(abs(delta))
let s21_db = db(s_2_1)
meas sp s21_center_db find s21_db at=2.44G
print k_min delta_max

* noise match at the band centre
op
let kelvin = v(temperature) + 273.15
sp lin 1 2.44G 2.44G 1
let nf_290 = 1 + (10^(real(nf) / 10) - 1) * kelvin / 290
let nfmin_290 = 1 + (10^(real(nfmin) / 10) - 1) * kelvin / 290
let nf_minus_nfmin_db = 10 * log10(nf_290 / nfmin_290)
let gamma_opt = abs(sopt)
let zopt = 50 * (1 + sopt) / (1 - sopt)
let zopt_real = real(zopt)
let zopt_imag = imag(zopt)
print gamma_opt nf_minus_nfmin_db zopt_real zopt_imag

* input resonance, where the reactance of Zin rises through zero
sp lin 401 2.2G 2.8G
let reactance = imag(50 * (1 + s_1_1) / (1 - s_1_1))
let hertz = real(frequency)
let points = length(reactance)
let index = 1
let resonance = 0
while index < points
  if reactance[index - 1] < 0
    if reactance[index] >= 0
      if resonance = 0
        let resonance = hertz[index - 1] - reactance[index - 1] * (hertz[index] - hertz[index - 1]) / (reactance[index] - reactance[index - 1])
      end
    end
  end
  let index = index + 1
end
if resonance > 0
  let input_resonance_ghz = resonance / 1e9
  print input_resonance_ghz
else
  echo no zero crossing of the input reactance in 2.2 to 2.8 GHz
end
.endc
