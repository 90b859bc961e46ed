* Mode-change figures from tone windows and supply current

* The bench sets the vectors sig_in (input pin), sig_out (mixer gate), sig_idd (supply
* current), sig_vdd and sig_iref (the reference's current), and window_start and
* window_delay (16 tone windows: 0 amplifying, 1 to 5 after the bypass rises with 5 its
* reference, 6 to 10 after it falls, 11 to 15 after the wake, each delay in us from its
* change), and the variables bypass_from, bypass_to, pd_from and pd_to, before this block.
.control
let tone_hz = 2.44e9
let omega = 2 * pi * tone_hz
let windows = length(window_start)
let gain_db = vector(windows)

* Gain in each window from single-bin transforms over 20 whole cycles of its settled part
let in_cos = sig_in * cos(omega * time)
let in_sin = sig_in * sin(omega * time)
let out_cos = sig_out * cos(omega * time)
let out_sin = sig_out * sin(omega * time)
let index = 0
while index < windows
  let read_from = window_start[index] + 3.5n
  let read_to = read_from + 20 / tone_hz
  meas tran in_c integ in_cos from=$&read_from to=$&read_to
  meas tran in_s integ in_sin from=$&read_from to=$&read_to
  meas tran out_c integ out_cos from=$&read_from to=$&read_to
  meas tran out_s integ out_sin from=$&read_from to=$&read_to
  let gain_db[index] = 10 * log10((out_c^2 + out_s^2) / (in_c^2 + in_s^2))
  let index = index + 1
end
let amplifying_gain_db = gain_db[0]
let bypass_mode_gain_db = gain_db[5]
print amplifying_gain_db bypass_mode_gain_db

* Settling of each change: the earliest window from which every later one stays within
* tolerance of the reference (bypass: its own last window, 1 dB; exit and wake: the
* amplifying window, 0.5 dB)
compose change_first values 1 6 11
compose change_reference values 5 0 0
compose change_tolerance values 1 0.5 0.5
let settle_us = -1 * unitvec(3)
let change = 0
while change < 3
  let first = change_first[change]
  let reference_db = gain_db[change_reference[change]]
  let steady = 1
  let index = first + 4
  while index ge first
    if abs(gain_db[index] - reference_db) gt change_tolerance[change]
      let steady = 0
    end
    if steady
      let settle_us[change] = window_delay[index]
    end
    let index = index - 1
  end
  let change = change + 1
end
print gain_db settle_us

* A change that never settled in its windows prints no figure, so its row fails
if settle_us[0] ge 0
  let bypass_enter_us = settle_us[0]
  print bypass_enter_us
else
  echo bypass gain never within 1 dB of its reference
end
if settle_us[1] ge 0
  let bypass_exit_us = settle_us[1]
  print bypass_exit_us
else
  echo gain never back within 0.5 dB after the bypass fell
end
if settle_us[2] ge 0
  let wake_us = settle_us[2]
  print wake_us
else
  echo gain never back within 0.5 dB after the wake
end

* Supply power in bypass, positive
meas tran vsupply avg sig_vdd from=$bypass_from to=$bypass_to
meas tran bypass_current avg sig_idd from=$bypass_from to=$bypass_to
let bypass_power_mw = -bypass_current * vsupply * 1e3
print bypass_power_mw

* Current in power-down from the supply and the reference together, positive
meas tran pd_supply avg sig_idd from=$pd_from to=$pd_to
meas tran pd_reference avg sig_iref from=$pd_from to=$pd_to
let pd_reference_ua = -pd_reference * 1e6
let pd_current_ua = -(pd_supply + pd_reference) * 1e6
print pd_reference_ua pd_current_ua
.endc
