* taypix stability: fast loop, regulated cascode and slow loop, broken where they keep their DC point
.include setup.spice

* BLOCKS
* Wired as in the channel, with the CSA's loop-break ports left apart.
XINJ in inj en vcal_hi vcal_lo vdd 0 injection
XCSA in out cfb kg sl cb cg vref rst_n en vb_load vb_boost vb_sf vb_kn vb_kp vb_stand vb_slow vdd 0 csa
XPRE out vth sig th vb_pre vb_dac vdd 0 preamp
XDAC t0 t1 t2 t3 sig th vb_dac vdd 0 trim_dac
XCMP sig th comp vb_comp vdd 0 comparator
XHIT comp clk rst_n en hit vdd 0 hit_logic
XBUF out buf_en mon vb_buf vdd 0 test_buffer
CWIN in 0 2f
CWOUT out 0 5f
CWSIG sig 0 2f
CWTH th 0 2f
CWCMP comp 0 3f

* STATIC INPUTS
VCLK clk 0 0
VRST rst_n 0 {rstn*vdd}
VEN en 0 {vdd}
VINJ inj 0 {vdd}
VCALH vcal_hi 0 0.3
VCALL vcal_lo 0 0.2

* LOOP BREAKS
* Each break feeds the DC level through 1e12 H and the test signal through 1 kF.
* SL stays on OUT while the fast loops are measured, since its gates load OUT in the channel.
.param rkg=1e15 ckg=1e3 akg=1 rcfb=1m rkc=1e15 rcg=1m ccg=1e-18 acg=0 rsl=1m csl=1e-18 asl=0 rstn=1
LKG out kg 1e12
RKG out kg {rkg}
CKG kg kg_ac {ckg}
VKG kg_ac 0 dc 0 ac {akg}
RCFB out cfb {rcfb}
RKC kg cfb {rkc}
LCG cb cg 1e12
RCG cb cg {rcg}
CCG cg cg_ac {ccg}
VCG cg_ac 0 dc 0 ac {acg}
LSL out sl 1e12
RSL out sl {rsl}
CSL sl sl_ac {csl}
VSL sl_ac 0 dc 0 ac {asl}

.control
* FAST PAIR, C_F LOOP CLOSED
ac dec 20 10 100g
let loop = -v(out)/v(kg)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac fu when mag=0 fall=last
set fuv = "$&fu"
meas ac phu find ph at=$fuv
let wrapped = phu - 360*floor((phu + 180)/360)
set pm1 = "$&wrapped"

* FOLLOWER OUTPUT, AHEAD OF C_F AND THE PAIR
alterparam rcfb = 1e15
alterparam rkc = 1m
reset
ac dec 20 10 100g
let loop = -v(out)/v(kg)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac fu when mag=0 fall=last
set fuv = "$&fu"
meas ac phu find ph at=$fuv
let wrapped = phu - 360*floor((phu + 180)/360)
set pm2 = "$&wrapped"

* REGULATED CASCODE
alterparam rcfb = 1m
alterparam rkc = 1e15
alterparam rkg = 1m
alterparam ckg = 1e-18
alterparam akg = 0
alterparam rcg = 1e15
alterparam ccg = 1e3
alterparam acg = 1
reset
ac dec 20 10 100g
let loop = -v(cb)/v(cg)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac fu when mag=0 fall=last
set fuv = "$&fu"
meas ac phu find ph at=$fuv
let wrapped = phu - 360*floor((phu + 180)/360)
set pm3 = "$&wrapped"

* SLOW LOOP
alterparam rcg = 1m
alterparam ccg = 1e-18
alterparam acg = 0
alterparam rsl = 1e15
alterparam csl = 1e3
alterparam asl = 1
reset
ac dec 20 1 100g
let loop = -v(out)/v(sl)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac fu when mag=0 fall=last
set fuv = "$&fu"
meas ac phu find ph at=$fuv
let wrapped = phu - 360*floor((phu + 180)/360)
set pm4 = "$&wrapped"

* SETTLING LOOP, RST_N LOW
alterparam rstn = 0
reset
ac dec 20 1 100g
let loop = -v(out)/v(sl)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac fu when mag=0 fall=last
set fuv5 = "$&fu"
meas ac phu find ph at=$fuv5
let wrapped = phu - 360*floor((phu + 180)/360)
set pm5 = "$&wrapped"

let pair_pm_deg = 180 - abs($pm1)
let follower_pm_deg = 180 - abs($pm2)
let fast_pm_deg = (pair_pm_deg + follower_pm_deg - abs(pair_pm_deg - follower_pm_deg))/2
let cascode_pm_deg = 180 - abs($pm3)
let slow_pm_deg = 180 - abs($pm4)
let slow_unity_khz = $fuv/1e3
let settling_pm_deg = 180 - abs($pm5)
let settling_unity_khz = $fuv5/1e3
print pair_pm_deg follower_pm_deg fast_pm_deg cascode_pm_deg slow_pm_deg slow_unity_khz settling_pm_deg settling_unity_khz
.endc
.end
