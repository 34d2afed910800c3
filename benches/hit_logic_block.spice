hit logic block bench

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND CONTROLS
* Rising edges cross half supply at 25 ns and every 25 ns after.
vclk clk_drive 0 pulse(0 {vdd} 24.9n 200p 200p 12.3n 25n)
rclk clk_drive clk 1k

vrst rst_drive 0 pwl(0 0 34.9n 0 35.1n {vdd})
rrst rst_drive rst_n 1k

* EN falls late in crossing 175-200 ns, after a hit there, and rises at 280 ns
ven en_drive 0 pwl(0 {vdd} 189.9n {vdd} 190.1n 0 279.9n 0 280.1n {vdd})
ren en_drive en 1k

* COMPARATOR
* Main row from 50 ns: hit, hit (high across the 100 ns edge), none, hit, none.
* Then four pulses around EN low, one edge 50 ps before and one 200 ps after
* a CLK edge (300 ns, 350 ns), and a plain hit at 406 ns.
vcomp comp_drive 0 pwl(
+ 0 0
+ 54.9n 0 55.1n {vdd} 60.9n {vdd} 61.1n 0
+ 80.9n 0 81.1n {vdd} 113.9n {vdd} 114.1n 0
+ 131.9n 0 132.1n {vdd} 139.9n {vdd} 140.1n 0
+ 180.9n 0 181.1n {vdd} 185.9n {vdd} 186.1n 0
+ 204.9n 0 205.1n {vdd} 210.9n {vdd} 211.1n 0
+ 230.9n 0 231.1n {vdd} 236.9n {vdd} 237.1n 0
+ 256.9n 0 257.1n {vdd} 262.9n {vdd} 263.1n 0
+ 299.85n 0 300.05n {vdd} 304.9n {vdd} 305.1n 0
+ 350.1n 0 350.3n {vdd} 354.9n {vdd} 355.1n 0
+ 405.9n 0 406.1n {vdd} 411.9n {vdd} 412.1n 0)
rcomp comp_drive comp 1k

* DEVICE AND LOAD
xdut comp clk rst_n en hit vdd 0 hit_logic

* Column receiver with its wire, on its own supply to keep it out of the power
vcolumn column_vdd 0 {vdd}
xload hit 0 0 column_vdd column_vdd hit_column sky130_fd_sc_hd__inv_1
cwire hit 0 5f

.control
save v(clk) v(clk_drive) v(hit) v(vdd) v(xdut.sampled) i(vdd)
tran 10p 975n
linearize v(clk) v(clk_drive) v(hit) v(vdd) v(xdut.sampled) i(vdd)

let step = 10p
let half = v(vdd)[0] / 2

* HIT half a crossing after each edge
let crossing = 25n
let sample = 12.5n

* MAIN ROW
let expected = vector(5)
let expected[0] = 1
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let matched = 0
let n = 0
while n lt 5
  let index = floor(((3 + n) * crossing + sample) / step + 0.5)
  let bit = v(hit)[index] gt half
  if bit eq expected[n]
    let matched = matched + 1
  end
  let n = n + 1
end
print matched

* EN LOW
let en_low_hits = 0
let n = 0
while n lt 4
  let index = floor(((8 + n) * crossing + sample) / step + 0.5)
  if v(hit)[index] gt half
    let en_low_hits = en_low_hits + 1
  end
  let n = n + 1
end
print en_low_hits

* BLIND WINDOW
let index = floor((12 * crossing + sample) / step + 0.5)
let early_first = v(hit)[index] gt half
let index = floor((13 * crossing + sample) / step + 0.5)
let early_second = v(hit)[index] gt half
let index = floor((14 * crossing + sample) / step + 0.5)
let late_first = v(hit)[index] gt half
let index = floor((15 * crossing + sample) / step + 0.5)
let late_second = v(hit)[index] gt half
let index = floor((17 * crossing + sample) / step + 0.5)
let recovered = v(hit)[index] gt half
print early_first early_second late_first late_second recovered

* HOLD OF HIT
* The sampled net falls after the edges at 75, 100 and 150 ns, once P has
* toggled and the sampled latch is cleared. Its delay from CLK, less the
* flop's hold time (under 0.1 ns in the fast Liberty), is HIT's hold margin.
let sample_delay_ns = 100
foreach edge 3 4 6
  let start = floor($edge * crossing / step + 0.5) - 50
  let k = start
  while v(clk)[k] lt half
    let k = k + 1
  end
  let clock_index = k
  while v(xdut.sampled)[k] gt half
    let k = k + 1
  end
  let delay = (k - clock_index) * step / 1n
  if delay lt sample_delay_ns
    let sample_delay_ns = delay
  end
end
print sample_delay_ns

* POWER
* 20 crossings from 475 ns with no comparator edge. The clock driver is taken
* to draw each rising edge's charge from the supply, since the ideal source
* would get most of it back on the falling edge.
let first = floor(475n / step + 0.5)
let last = floor(975n / step + 0.5)
let supply_power = -v(vdd) * i(vdd)
let clock_current = (v(clk_drive) - v(clk)) / 1k
let clock_power = v(vdd) * clock_current * pos(clock_current)
let supply_uw = mean(supply_power[first,last]) / 1u
let clock_uw = mean(clock_power[first,last]) / 1u
let logic_uw = supply_uw + clock_uw
print supply_uw clock_uw logic_uw
.endc

.end
