cml_buf: swing, supply current, input capacitance and edge rate at 7.75 GHz

.param freq=7.75e9
* the smallest tank swing a side of the three corners: the vco bench's lowest point, 504 mV
* differential peak at typical, band 4, VCTRL 0.95 V (CI run of 49d4845), behind the tank's own
* resistance a side
.param amp=0.25
.param rsrc=115

* SUPPLIES
vvcc VCC 0 dc {vcc}
vlogic VLOGIC 0 dc {vdd}

* BIAS CELL
* IBBUF into the buffer; every other output into a diode like its own block's. The cell has a
* VCC source of its own, so i(vvcc) stays the buffer's.
vvcc_bias VCC_BIAS 0 dc {vcc}
vbias_en BIAS_ENIN 0 dc {vdd}
xbias_en BIAS_EN BIAS_ENIN VLOGIC 0 sg13g2_buf_1
xbias IBVCO IB IBPRE IBSPD IBSS IBCP VMID BIAS_EN VCC_BIAS VLOGIC 0 bias
xdiode_vco IBVCO IBVCO 0 0 npn13G2 Nx=1
xdiode_pre IBPRE IBPRE 0 0 npn13G2 Nx=1
xdiode_spd IBSPD IBSPD 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdiode_ss IBSS IBSS 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdiode_cp IBCP IBCP 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
cw_vmid VMID 0 50f

* ENABLE
ven ENIN 0 dc {vdd}
xbuf EN ENIN VLOGIC 0 sg13g2_buf_1

* TANK DRIVE
* each side from VCC through the tank-like source resistance; vsp and vsn read the input current
vtp TPS 0 dc {vcc} sin({vcc} {amp} {freq} 0 0 0)
vtn TNS 0 dc {vcc} sin({vcc} {amp} {freq} 0 0 180)
rtp TPS TPR {rsrc}
rtn TNS TNR {rsrc}
vsp TPR INP 0
vsn TNR INN 0

xdut INP INN OUTP OUTN EN IB VCC 0 cml_buf
cloadp OUTP 0 150f
cloadn OUTN 0 150f

.control
set num_threads=1
tran 0.5p 15n 13n
let period = 1/7.75e9
let tstart = 15n - 7*period
set tstart_set = $&tstart

* differential swing and edge
let vout = v(outp) - v(outn)
meas tran vmax max vout from=$tstart_set to=15n
meas tran vmin min vout from=$tstart_set to=15n
let out_mv = (vmax - vmin)/2*1e3
echo "out_mv_pk = $&out_mv"
let v20 = vmin + 0.2*(vmax - vmin)
let v80 = vmin + 0.8*(vmax - vmin)
set v20_set = $&v20
set v80_set = $&v80
meas tran t20 when vout=$v20_set rise=1 from=$tstart_set
set t20_set = $&t20
meas tran t80 when vout=$v80_set rise=1 from=$t20_set
let rise = (t80 - t20)*1e12
echo "rise_ps = $&rise"

* supply current over whole periods
meas tran ivcc avg i(vvcc) from=$tstart_set to=15n
let ima = -ivcc*1e3
echo "i_vcc_ma = $&ima"

* input capacitance from the quadrature part of the INP current
let phase = 2*pi*7.75e9*time
let vs_ = (v(inp) - 2.5)*sin(phase)
let vc_ = (v(inp) - 2.5)*cos(phase)
let is_ = i(vsp)*sin(phase)
let ic_ = i(vsp)*cos(phase)
meas tran a_vs integ vs_ from=$tstart_set to=15n
meas tran a_vc integ vc_ from=$tstart_set to=15n
meas tran a_is integ is_ from=$tstart_set to=15n
meas tran a_ic integ ic_ from=$tstart_set to=15n
* Y = I/V, C = Im(Y)/omega; the sin and cos parts form the phasors
let yim = (a_ic*a_vs - a_is*a_vc)/(a_vs^2 + a_vc^2)
let cin = yim/(2*pi*7.75e9)*1e15
echo "input_ff = $&cin"
let vin_pk = 2*sqrt(a_vs^2 + a_vc^2)/(7*period)
echo "vin_pk_v = $&vin_pk"

* disabled supply current
alter ven dc=0
op
let ioff = -i(vvcc)*1e6
echo "i_vcc_off_ua = $&ioff"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
