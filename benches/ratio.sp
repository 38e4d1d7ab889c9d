* gain network alone, resistor ratio R2/R1 of each arm
.option num_threads=1

* each arm as a divider from 0.9 V, its tracking node tied to its summing node as the
* replica switch would, so that R1 and R2 carry one current
vtop top 0 0.9
xdut top top nodep noden nodep noden 0 0 0 gain_network

.control
set num_threads=1
set numdgt=8
save v(top) v(nodep) v(noden)
op
let ratio_n = v(noden) / (v(top) - v(noden))
let ratio_p = v(nodep) / (v(top) - v(nodep))
echo "ratio_vv = $&ratio_n"
echo "ratio_vv = $&ratio_p"
.endc
.end
