* strike current of the qcrit deck integrated over its run, a second simulation for the critical charge
* The test puts the deck's Istrike_q line under "strike source" and sets its
* charge to the figure that the qcrit bench reported. The node is held at 0 V,
* so the ammeter carries the whole strike current.

.param charge_q={charge}
.param charge_qb=0
Vnode q 0 0
* strike source

.control
set num_threads=1
tran 1p 3.12n 0 1p
meas tran drawn integ i(vnode) from=0 to=3.12n
let drawn_fc = -drawn * 1e15
echo "drawn_fc = $&drawn_fc"
.endc
.end
