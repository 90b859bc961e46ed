StrongARM first decision after an idle at the power-down levels

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear

* Timeline (us): idle at the power-down levels from an operating point to 2, then the bias
* and the replica's levels return together, as when pd falls, and one strobe at 2.8 for
* 100 ns, eight clock cycles later, as the logic's restarted search gives it; the end at 3.05
.param t_wake=2u t_strobe=2.8u
.param overdrive=5m
.param drain_mid=0.82 tap_high=0.87 tap_low=0.77

vdd vdd 0 {vdd}

* Comparator tail current from bias_trim at code 16, powered down until the wake
vref_src vref_src 0 1.0
rref_src vref_src vref 100
vbias_on bias_on_src 0 pwl(0 0 {t_wake} 0 {t_wake+1n} {vdd})
rbias_on bias_on_src bias_on 1k
vcode4 code4_src 0 {vdd}
rcode4 code4_src code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rdone done 0 1k
xbias vref code4 code3 code2 code1 code0 done bias_on vbias vcg itail itail_cmp vdd 0 bias_trim
xtail_load itail itail 0 0 sg13_lv_nmos w=12u l=4u ng=2

* Replica drains: at vdd while the replica is off, then the taps' midpoint with the step
* plus the overdrive between them, through about R_REP
vdp dp_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+50n} {drain_mid+(0.1+overdrive)/2})
vdn dn_src 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+50n} {drain_mid-(0.1+overdrive)/2})
rdp dp_src dp 100
rdn dn_src dn 100
cdp dp 0 30f
cdn dn 0 30f

* Taps: at 0 V while the string is open, then 100 mV apart, through the string's Thevenin
* resistance into the replica's decoupling
vsp sp_src 0 pwl(0 0 {t_wake} 0 {t_wake+1n} {tap_high})
vsn sn_src 0 pwl(0 0 {t_wake} 0 {t_wake+1n} {tap_low})
rsp sp_src sp 4.4k
rsn sn_src sn 4.4k
csp sp 0 8p
csn sn 0 8p
cspn sp sn 10.8p

* Strobe through the logic's output driver
vclock clock_src 0 pwl(0 0 {t_strobe} 0 {t_strobe+100p} {vdd} {t_strobe+100n} {vdd} {t_strobe+100.1n} 0)
xclock_buffer cmp_clk clock_src vdd 0 sg13g2_buf_2

xcmp cmp_clk itail_cmp dp dn sp sn cmp vdd 0 strongarm
ccmp cmp 0 5f

.csparam half_supply = {vdd/2}

.control
set num_threads=1
save v(cmp) v(cmp_clk) v(xcmp.tail_a) v(xcmp.tail_b) v(dp) v(dn) v(sp) v(sn)

* Decide once with the drains over the taps' step, then once under it
set decisions_right = 0
foreach sign 1 -1
  let drive = $sign*5m
  alterparam overdrive = $&drive
  reset
  tran 1n 3.05u 0 2n
  meas tran tail_a_idle find v(xcmp.tail_a) at=2u
  meas tran tail_b_idle find v(xcmp.tail_b) at=2u
  meas tran tail_a_strobe find v(xcmp.tail_a) at=2.79u
  meas tran tail_b_strobe find v(xcmp.tail_b) at=2.79u
  meas tran decision find v(cmp) at=3u
  let drive_mv = 1e3*drive
  echo "overdrive $&drive_mv mV: out $&decision V, tails at the wake $&tail_a_idle and $&tail_b_idle V, 10 ns before the strobe $&tail_a_strobe and $&tail_b_strobe V"
  let right_now = (decision gt half_supply) eq ($sign gt 0)
  if right_now
    let right = $decisions_right + 1
    set decisions_right = $&right
  end
end

* Right only if both decisions were
let first_decision_right = $decisions_right eq 2
echo "first_decision_right = $&first_decision_right"
rusage time
.endc
.end
