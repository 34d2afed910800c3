* taypix arrival: firing threshold read from HIT for charges 4, 5 and 6 ns after a CLK edge
.include rig.spice

.param qinj=1000 vcal0=0.3 tarrive=5n
.param tclk=25n tedge0=30n

* STIMULUS
* CLK rises at 30, 55, 80 and 105 ns. The charge arrives tarrive after the 80 ns edge and HIT is
* read 2 ns after the 105 ns edge, so a COMP rise counts only if the HIT flop takes it there.
* RST_N stays high, so the slow loop starts settled. A release would leave the baseline about
* 4 mV low for these 100 ns. The hit logic starts from the operating point, and the edges at 30
* and 55 ns clear both latches; a run in which HIT is already high at 82 ns is void.
VCLK clk_src 0 pulse(0 {vdd} {tedge0-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK clk_src clk 1k
VRST rst_n_src 0 {vdd}
RRST rst_n_src rst_n 1k
VEN en_src 0 {vdd}
REN en_src en 1k
VINJ inj_src 0 {vdd}
RINJ inj_src inj 1k
VCALH vcal_hi_src 0 pwl(0 {vcal0} {tedge0+2*tclk+tarrive-0.1n} {vcal0} {tedge0+2*tclk+tarrive+0.1n} {vcal0+qinj*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo_src 0 0.2
RCALL vcal_lo_src vcal_lo 50

.control
save v(hit)

* FIRING THRESHOLD BY HIT
* The 5 ns arrival is bisected over a wide bracket, the others around it. A search that ends at
* either end of its bracket, or a run with HIT high before the charge, counts in void_runs, and
* the shift is then void. Results live in the const plot, since every transient makes a new
* current plot.
setplot const
let void_runs = 0
set centre = 1200
set span = 1000
set steps = 11
foreach arrival 5 4 6
  alterparam tarrive = {$arrival}n
  let low = $centre - $span
  let high = $centre + $span
  set lo = "$&low"
  set hi = "$&high"
  set first = "$&low"
  set last = "$&high"
  repeat $steps
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam qinj = $midv
    reset
    tran 0.05n 108n
    meas tran hbefore find v(hit) at=82n
    meas tran hend find v(hit) at=107n
    set hbeforev = "$&hbefore"
    if hend gt 0.9
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    if $hbeforev gt 0.9
      setplot const
      let void_runs = void_runs + 1
    end
  end
  setplot const
  let fire_$arrival = ($lo + $hi)/2
  if $lo eq $first
    let void_runs = void_runs + 1
  end
  if $hi eq $last
    let void_runs = void_runs + 1
  end
  let centre_now = fire_5
  set centre = "$&centre_now"
  set span = 120
  set steps = 8
end

setplot const
let fire_4ns_e = fire_4
let fire_5ns_e = fire_5
let fire_6ns_e = fire_6
let arrival_shift_e = max(abs(fire_4 - fire_5), abs(fire_6 - fire_5))
if void_runs gt 0
  let arrival_shift_e = 1e4
end
print fire_4ns_e fire_5ns_e fire_6ns_e void_runs arrival_shift_e
.endc
.end
