.param iref_load=7u iref_boost=1u iref_sf=1.2u iref_kn=60n iref_kp=60n iref_stand=30n iref_slow=15n
.param iref_pre=4u iref_comp=1u iref_buf=4u
.param cdec=1p

* REFERENCE DIODES
* Eight units of the channel's mirror device at eight times its current give the
* channel's gate voltage while charging the line eight times faster.
.subckt ndiode8 G S w=1 l=1
X0 G G S S sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X1 G G S S sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X2 G G S S sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X3 G G S S sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X4 G G S S sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X5 G G S S sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X6 G G S S sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X7 G G S S sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends ndiode8

.subckt pdiode8 G S w=1 l=1
X0 G G S S sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X1 G G S S sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X2 G G S S sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X3 G G S S sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X4 G G S S sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X5 G G S S sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X6 G G S S sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X7 G G S S sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends pdiode8

.subckt pdiode8_lvt G S w=1 l=1
X0 G G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X1 G G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X2 G G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X3 G G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X4 G G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X5 G G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X6 G G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
X7 G G S S sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends pdiode8_lvt

.subckt column VB_LOAD VB_BOOST VB_SF VB_KN VB_KP VB_STAND VB_SLOW VB_PRE VB_DAC VB_COMP VB_BUF VDDC VSS

* CSA
XDLOAD VB_LOAD VDDC pdiode8_lvt w=3.2 l=2
BLOAD VB_LOAD VSS I={8*iref_load}*({vstart}+(1-{vstart})*min(time/{tramp},1))
XDBOOST VB_BOOST VDDC pdiode8_lvt w=1 l=2
BBOOST VB_BOOST VSS I={8*iref_boost}*({vstart}+(1-{vstart})*min(time/{tramp},1))
XDSF VB_SF VSS ndiode8 w=1 l=2
BSF VDDC VB_SF I={8*iref_sf}*({vstart}+(1-{vstart})*min(time/{tramp},1))
XDKN VB_KN VSS ndiode8 w=1 l=4
BKN VDDC VB_KN I={8*iref_kn}*({vstart}+(1-{vstart})*min(time/{tramp},1))
XDKP VB_KP VDDC pdiode8_lvt w=1 l=4
BKP VB_KP VSS I={8*iref_kp}*({vstart}+(1-{vstart})*min(time/{tramp},1))
XDSTAND VB_STAND VDDC pdiode8_lvt w=1 l=16
BSTAND VB_STAND VSS I={8*iref_stand}*({vstart}+(1-{vstart})*min(time/{tramp},1))
XDSLOW VB_SLOW VDDC pdiode8_lvt w=1 l=4
BSLOW VB_SLOW VSS I={8*iref_slow}*({vstart}+(1-{vstart})*min(time/{tramp},1))

* PREAMP AND TRIM DAC
XDPRE VB_PRE VDDC pdiode8 w=40 l=1
BPRE VB_PRE VSS I={8*iref_pre}*({vstart}+(1-{vstart})*min(time/{tramp},1))
XDDAC VB_DAC VDDC pdiode8 w=0.42 l=10
BDAC VB_DAC VSS I={8*iref_dac}*({vstart}+(1-{vstart})*min(time/{tramp},1))

* COMPARATOR
XDCOMP VB_COMP VDDC pdiode8 w=2 l=1
BCOMP VB_COMP VSS I={8*iref_comp}*({vstart}+(1-{vstart})*min(time/{tramp},1))

* TEST BUFFER
XDBUF VB_BUF VDDC pdiode8 w=8 l=1
BBUF VB_BUF VSS I={8*iref_buf}*({vstart}+(1-{vstart})*min(time/{tramp},1))

* LINE DECOUPLING
* A column line is long and shared. The start-up bench leaves this out, because
* bringing the column's lines up is the column's own task.
CLOAD VB_LOAD VDDC {cdec}
CBOOST VB_BOOST VDDC {cdec}
CSF VB_SF VSS {cdec}
CKN VB_KN VSS {cdec}
CKP VB_KP VDDC {cdec}
CSTAND VB_STAND VDDC {cdec}
CSLOW VB_SLOW VDDC {cdec}
CPRE VB_PRE VDDC {cdec}
CDAC VB_DAC VDDC {cdec}
CCOMP VB_COMP VDDC {cdec}
CBUF VB_BUF VDDC {cdec}
.ends column
