* leakage of kr_miller as a sum of device currents, a second simulation for the leakage bench
* The test writes the six devices of the design point under "devices". Each
* device terminal on VDD, BL or BLB draws through its own ammeter.

.param start_q=1
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 0
Vpg_l bl pg_l 0
Vpg_r blb pg_r 0
Vpu_l vdd pu_l 0
Vpu_r vdd pu_r 0
* devices

.nodeset v(q)={vdd * start_q} v(qb)={vdd * (1 - start_q)}

.control
set num_threads=1

* Q at 1
alterparam start_q = 1
reset
op
let q_high = (i(vpg_l) + i(vpg_r) + i(vpu_l) + i(vpu_r)) * 1e12
echo "devices with Q at 1: q $&v(q) V, PG_L $&i(vpg_l) A, PG_R $&i(vpg_r) A, PU_L $&i(vpu_l) A, PU_R $&i(vpu_r) A"
echo "q_high_pa = $&q_high"

* QB at 1
alterparam start_q = 0
reset
op
let qb_high = (i(vpg_l) + i(vpg_r) + i(vpu_l) + i(vpu_r)) * 1e12
echo "devices with QB at 1: qb $&v(qb) V, PG_L $&i(vpg_l) A, PG_R $&i(vpg_r) A, PU_L $&i(vpu_l) A, PU_R $&i(vpu_r) A"
echo "qb_high_pa = $&qb_high"

if q_high > qb_high
  let worst = q_high
else
  let worst = qb_high
end
echo "devices_pa = $&worst"
.endc
.end
