* Isotrim array balance

* The mirror's two legs at its ratio of 3, branch 1 fed three times branch 2's current
xarray vt1 vt2 va vb 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 isotrim_array
ileg2 0 leg2 dc 2.5u
vleg2 leg2 vt2 dc 0
fleg1 0 vt1 vleg2 3

.option reltol=1e-5 vntol=1e-8

.control
set num_threads=1
save v(va) v(vb) v(vt1) v(vt2) v(xarray.e2)
echo array: sweeping the branch 2 current
dc ileg2 1u 6u 0.01u
let unbalance = v(vb) - v(va)
let r1_drop = v(vt1) - v(va)
let r1p_drop = v(vt2) - v(vb)

* balance: the branch 2 current at which va = vb, dVBE / R2
meas dc i_balance when unbalance=0 cross=1
let i_balance_ua = i_balance * 1e6
print i_balance_ua
meas dc vt1_v find v(vt1) at=i_balance
let dvbe = v(va) - v(xarray.e2)
meas dc dvbe_at find dvbe at=i_balance
let dvbe_mv = dvbe_at * 1000
print dvbe_mv
meas dc r1_at find r1_drop at=i_balance
meas dc r1p_at find r1p_drop at=i_balance
let r1_match_pct = (r1p_at / r1_at - 1) * 100
print r1_match_pct
let r1_r2_ratio = r1_at / dvbe_at
print r1_r2_ratio
.endc
.end
