* write trip of kr_miller by a DC sweep of the word line, a second simulation for the write bench
* The sweep starts from Q at 1 by .nodeset and follows that state until it
* vanishes, so the word-line voltage at which Q and QB cross is the trip point.

.csparam supply={vdd}
Xdut bl blb wl vdd vss q qb kr_miller
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vbl bl 0 0
Vblb blb 0 {vdd}
Vwl wl 0 0
.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
dc vwl 0 $&supply 1m
let start_q = v(q)[0]
let start_qb = v(qb)[0]
echo "write_dc start: q $&start_q V, qb $&start_qb V"
meas dc trip when v(q)=v(qb)
let margin = (supply - trip) * 1000
echo "dc_margin_mv = $&margin"
.endc
.end
