* Mulra gm replica

* The drawn pair and its schematic bias join here, with the estimated wire
* loads of every net between them. The common-mode amplifier's output and
* M_CM's gate are one net here, and two in the loop-gain bench.
.subckt gm_replica vref itail rep_en dp dn sp sn vdd vss
xpair sp sn dp dn tail top vss replica_pair
xbias vref itail rep_en dp dn sp sn tail top cm_gate cm_gate vdd vss replica_bias

* estimated wire loads between the drawn pair and its bias
cw_tail tail vss 30f
cw_top top vss 30f
cw_dp dp vss 30f
cw_dn dn vss 30f
cw_sp sp vss 20f
cw_sn sn vss 20f
.ends gm_replica
