S-parameter measures on a passive two-port with known answers
* Series L1 and C1 resonate at 2.4412 GHz into a resistive rest (R2 shunt,
* R3 series to port 2). All of it is passive at one temperature, so the
* noise factor is the inverse of the available gain.
.param l1=5n c1=0.85p r2=200 r3=10
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
btemperature temperature 0 v=temper
lseries p1 m {l1}
cseries m a {c1}
rshunt a 0 {r2}
rseries a p2 {r3}

.include ../../benches/sparam_measure.inc
.end
