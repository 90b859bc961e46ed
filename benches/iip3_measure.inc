* Two-tone IIP3 from single-bin DFTs

* The bench sets the vectors record (output samples on a uniform grid over a
* whole number of beats), t (their times), f1 and f2 (the tones), and the
* variable tone_dbm (the available power of each tone) before this block.
.control
let im_low = 2 * f1 - f2
let im_high = 2 * f2 - f1
let a1 = 2 * sqrt(mean(record * cos(2 * pi * f1 * t))^2 + mean(record * sin(2 * pi * f1 * t))^2)
let a2 = 2 * sqrt(mean(record * cos(2 * pi * f2 * t))^2 + mean(record * sin(2 * pi * f2 * t))^2)
let a3 = 2 * sqrt(mean(record * cos(2 * pi * im_low * t))^2 + mean(record * sin(2 * pi * im_low * t))^2)
let a4 = 2 * sqrt(mean(record * cos(2 * pi * im_high * t))^2 + mean(record * sin(2 * pi * im_high * t))^2)
let fundamental_db = 10 * log10(a1 * a2)
let product_db = 10 * log10(a3 * a4)
let iip3_dbm = $tone_dbm + (fundamental_db - product_db) / 2
print a1 a2 a3 a4
print iip3_dbm
.endc
