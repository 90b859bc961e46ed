IIP3 measure on a two-tone record with known products
* Tones of 1 V and third-order products of 10 mV give fundamentals 40 dB
* over the products, so IIP3 is the tone level plus 20 dB (-5 dBm).
.param amp1=1 amp2=1 amp3=0.01 amp4=0.01
.param f1=2.440e9 f2=2.445e9 twopi=6.283185307179586
btones out 0 v = amp1*cos(twopi*f1*time) + amp2*cos(twopi*f2*time)
+ + amp3*cos(twopi*(2*f1-f2)*time + 0.3) + amp4*cos(twopi*(2*f2-f1)*time + 1.1)
rload out 0 1k

.control
tran 12.5p 210n 10n 12.5p
set tone_dbm = -25
linearize v(out)
let samples = length(time) - 1
let record = v(out)[0, samples - 1]
let t = time[0, samples - 1]
let f1 = 2.440e9
let f2 = 2.445e9
.endc

.include ../../benches/iip3_measure.inc
.end
