* snapina ladder switches alone, on-resistance of every leg in both states
.option num_threads=1

vsupply vdd 0 {vdd}
vreference vref_source 0 0.9
rreference vref_source vref 100

* every trim input through 1 kOhm from one code level
vcode code 0 {vdd}
rt7 code trim7 1k
rt6 code trim6 1k
rt5 code trim5 1k
rt4 code trim4 1k
rt3 code trim3 1k
rt2 code trim2 1k
rt1 code trim1 1k
rt0 code trim0 1k

* 1 uA test current on each leg, about what the ladder draws through a 2R leg;
* out of the leg while it is pulled up, into it while it is pulled down
vload load 0 1
g7 leg7 0 load 0 1u
g6 leg6 0 load 0 1u
g5 leg5 0 load 0 1u
g4 leg4 0 load 0 1u
g3 leg3 0 load 0 1u
g2 leg2 0 load 0 1u
g1 leg1 0 load 0 1u
g0 leg0 0 load 0 1u

xdut vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 ladder_switch

.control
set num_threads=1
save v(vref) v(leg7) v(leg6) v(leg5) v(leg4) v(leg3) v(leg2) v(leg1) v(leg0)

* trim high: the output pmos ties each leg to vref
op
let up = vector(8)
let up[0] = (v(vref) - v(leg0)) / 1u
let up[1] = (v(vref) - v(leg1)) / 1u
let up[2] = (v(vref) - v(leg2)) / 1u
let up[3] = (v(vref) - v(leg3)) / 1u
let up[4] = (v(vref) - v(leg4)) / 1u
let up[5] = (v(vref) - v(leg5)) / 1u
let up[6] = (v(vref) - v(leg6)) / 1u
let up[7] = (v(vref) - v(leg7)) / 1u
let ron_up_ohm = vecmax(up)
* a leg that does not follow its rail prints no figure, so the row fails
set pulled_up = 0
if vecmin(up) gt 0
  set pulled_up = 1
  echo "ron_up_ohm = $&ron_up_ohm"
end
* the next operating point opens a plot of its own
set ron_up = "$&ron_up_ohm"

* trim low: the output nmos ties each leg to vss
alter vcode dc = 0
alter vload dc = -1
op
let down = vector(8)
let down[0] = v(leg0) / 1u
let down[1] = v(leg1) / 1u
let down[2] = v(leg2) / 1u
let down[3] = v(leg3) / 1u
let down[4] = v(leg4) / 1u
let down[5] = v(leg5) / 1u
let down[6] = v(leg6) / 1u
let down[7] = v(leg7) / 1u

let ron_down_ohm = vecmax(down)
let leg_ron_ohm = $ron_up
if ron_down_ohm gt leg_ron_ohm
  let leg_ron_ohm = ron_down_ohm
end
if vecmin(down) gt 0
  echo "ron_down_ohm = $&ron_down_ohm"
  if $pulled_up eq 1
    echo "leg_ron_ohm = $&leg_ron_ohm"
  end
end
.endc
.end
