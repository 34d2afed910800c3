comparator resting states

.include comparator_rig.spice

* DIFFERENCE
vdiff diff 0 dc 0

.control
save v(out) v(diff) v(half)

* SWEEPS FROM BOTH SIDES
* Each point starts from the last one, so each sweep keeps its state for as long as the circuit can.
dc vdiff -60m 60m 50u
let half = v(half)[0]
let upward = v(out) gt half
set upplot = $curplot
dc vdiff 60m -60m -50u
let downward = v(out) gt half

* The downward sweep is stored in reverse order, so point k of one is point n - 1 - k of the other.
let points = length(downward)
let differ = 0
let index = 0
while index < points
  let differ = differ + abs({$upplot}.upward[index] - downward[points - 1 - index])
  let index = index + 1
end
let states_differ_mv = 0.05*differ
let highup = mean({$upplot}.upward)*points
let highdown = mean(downward)*points
let hysteresis_mv = 0.05*(highdown - highup)
let trip_mv = 60 - 0.05*highup
print states_differ_mv hysteresis_mv trip_mv
.endc
.end
