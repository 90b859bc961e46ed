Mulra ac gain, input pin to mixer gate
.include benches/lna_fixture.inc

vdd vdd 0 {vdd}
.include benches/trim_search.inc

vsource source_emf 0 dc 0 ac 1
rsource source_emf rf_in 50

.control
* bias point, I1 through the Ls model
op
let i1_ma = 1e3 * i(l.xrf.xls.l1)
print i1_ma

* gain at the band centre
ac lin 1 2.44G 2.44G
let gain_db = db(v(mix_gate) / v(rf_in))
print gain_db
rusage time
.endc
.end
