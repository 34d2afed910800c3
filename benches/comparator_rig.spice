.param shift=0

* SUPPLIES
vsupply vdd 0 {vdd}
vcolumn vddc 0 {vdd}
vhalf half 0 {vdd/2}

* COLUMN STAND-IN
xref vb vb vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vb 0 1u
cline vb vddc 1p

* PREAMP STAND-IN
* The preamp's output common mode at each corner, less SHIFT, and its 34 kOhm output resistance.
* The difference is node DIFF, which each bench drives.
vcommon common 0 {(pvt == 1 ? 0.82 : pvt == 2 ? 0.73 : 0.77) - shift}
epos sourcep common diff 0 0.5
eneg sourcen common diff 0 -0.5
rpos sourcep inp 34k
rneg sourcen inn 34k

* DEVICE UNDER TEST
xdut inp inn out vb vdd 0 comparator
cload out 0 10f
