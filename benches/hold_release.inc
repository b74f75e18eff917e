* A transient can only settle into a stable state, and a loop that is not stable
* latches or rings. So the input nodes settle for 500 ms with the outputs held at
* vcm, and Newton then starts from that state with the outputs free, which finds the
* balanced operating point whether it is stable or not.
optran 0 0 0 5u 500m 0

* held state, which must not move either input node by 2 mV in 50 ms
tran 100u 50m 0 1m
let last = length(time) - 1
let held_p = v(xdut.xp)[last] - v(outn)[last]
let held_n = v(xdut.xn)[last] - v(outp)[last]
let drift_p_mv = 1000 * abs(held_p - (v(xdut.xp)[0] - v(outn)[0]))
let drift_n_mv = 1000 * abs(held_n - (v(xdut.xn)[0] - v(outp)[0]))
let isupply = -i(vdd)[last]
set held = $curplot
print drift_p_mv drift_n_mv
if drift_p_mv > 2 or drift_n_mv > 2
  echo "Error: input nodes still move by more than 2 mV in 50 ms from the held operating point"
end
if isupply < 2e-6
  echo "Error: supply current under 2 uA"
end

* newton from the held state, outputs released
* Under the Miller-node fault at ff, Newton meets a singular matrix on this path, so
* gmin stepping stands behind it, and the check below refuses a state that moved.
.include seeds_take.inc
alterparam rhold = 1e15
reset
optran 1 1 0 100n 10u 0
op
let vc = v(vcm)
let shift_p = v(xdut.xp) - v(outn)
let shift_n = v(xdut.xn) - v(outp)
let move_p_mv = 1000 * abs(shift_p - {$held}.held_p)
let move_n_mv = 1000 * abs(shift_n - {$held}.held_n)
print v(outp) v(outn) shift_p shift_n move_p_mv move_n_mv
if abs(v(outp) - vc) > 0.03 or abs(v(outn) - vc) > 0.03
  echo "Error: outputs not within 30 mV of vcm"
end
let tail_vds = v(vdd) - v(xdut.xcore.x1_tail)
print tail_vds
if tail_vds < 0.1
  echo "Error: stage-1 tail under 100 mV of drain-source voltage"
end
* holding the outputs moves the input nodes by 0.7 mV at tt and 2.4 mV at ff, so a
* Newton state 10 mV off the held one is another solution and is refused
if move_p_mv > 10 or move_n_mv > 10
  echo "Error: the Newton operating point is more than 10 mV of input-node shift off the held state"
end
