Mode-change figures against signals with known answers

* Sixteen 12 ns tone windows 25 ns apart, each with its own gain from in to out (dB):
* 20 10 5.5 4.6 4.2 4.0 10 15 19.8 20.3 20.1 19.0 19.7 20.2 19.4 20.0.
* Bypass settles from window 3 (within 1 dB of window 5): 0.5 us. The exit settles from window 8
* (within 0.5 dB of window 0): 1.5 us. The wake leaves the band at window 14, so it settles from
* window 15: 5 us. Supply 1.2 V: 0.8 mA in the bypass interval is 0.96 mW. In the pd interval the supply
* draws 0.5 uA and the reference 0.3 uA, 0.8 uA in all.
vdd vdd 0 1.2
iload vdd 0 pwl(0 5m 100n 5m 100.1n 0.8m 200n 0.8m 200.1n 5m 250n 5m 250.1n 0.5u 350n 0.5u 350.1n 5m)
vref vref 0 1.0
iref vref 0 pwl(0 10u 250n 10u 250.1n 0.3u 350n 0.3u 350.1n 10u)
vin in 0 sin(0 1m 2.44g)
vgain gain 0 pwl(0 10 1n 10 23n 10 26n 3.16228 48n 3.16228 51n 1.88365 73n 1.88365 76n 1.69824 98n 1.69824 101n 1.62181 123n 1.62181 126n 1.58489 148n 1.58489 151n 3.16228 173n 3.16228 176n 5.62341 198n 5.62341 201n 9.77237 223n 9.77237 226n 10.3514 248n 10.3514 251n 10.1158 273n 10.1158 276n 8.91251 298n 8.91251 301n 9.66051 323n 9.66051 326n 10.2329 348n 10.2329 351n 9.33254 373n 9.33254 376n 10 398n 10)
bout out 0 v = v(gain) * v(in)

.control
tran 10p 400n 0 10p
let sig_in = v(in)
let sig_out = v(out)
let sig_idd = i(vdd)
let sig_vdd = v(vdd)
let sig_iref = i(vref)
compose window_start values 0n 25n 50n 75n 100n 125n 150n 175n 200n 225n 250n 275n 300n 325n 350n 375n
compose window_delay values 0 0.1 0.25 0.5 1 2.5 0.5 1 1.5 2 3.5 0.5 1 2 3 5
set bypass_from = 110n
set bypass_to = 190n
set pd_from = 260n
set pd_to = 340n
.endc

.include ../../benches/modes_measure.inc
.end
