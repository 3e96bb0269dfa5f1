bias: output currents, VMID, power and start-up from a supply ramp

* SUPPLIES
* ramp 0 to full in 10 us; op uses the dc value
vvdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vvcc VCC 0 dc {vcc} pwl(0 0 10u {vcc})
vlogic VLOGIC 0 dc {vdd} pwl(0 0 10u {vdd})

* ENABLE
* tied high through a kit buffer on the logic supply, taken low at 40 us
ven ENIN 0 dc {vdd} pwl(0 0 10u {vdd} 40u {vdd} 40.1u 0)
xbuf EN ENIN VLOGIC 0 sg13g2_buf_1

xdut IBVCO IBBUF IBPRE IBSPD IBSS IBCP VMID EN VCC VDD 0 bias

* LOADS
* npn diodes for the VCC outputs, nMOS diodes for the VDD outputs
vsvco IBVCO DVCO 0
vsbuf IBBUF DBUF 0
vspre IBPRE DPRE 0
xqvco DVCO DVCO 0 0 npn13G2 Nx=1
xqbuf DBUF DBUF 0 0 npn13G2 Nx=1
xqpre DPRE DPRE 0 0 npn13G2 Nx=1
vsspd IBSPD DSPD 0
vsss IBSS DSS 0
vscp IBCP DCP 0
xmspd DSPD DSPD 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xmss DSS DSS 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xmcp DCP DCP 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
* wire estimate and a test load on VMID
cw_vmid VMID 0 50f
iload VMID 0 dc 0

.control
set num_threads=1
op
let ib_vco = i(vsvco)*1e6
let ib_buf = i(vsbuf)*1e6
let ib_pre = i(vspre)*1e6
let ib_spd = i(vsspd)*1e6
let ib_ss = i(vsss)*1e6
let ib_cp = i(vscp)*1e6
let vmid_op = v(vmid)
let p_bias = -(i(vvdd)*v(vdd) + i(vvcc)*v(vcc))*1e3
let vpin_vco = v(ibvco)
let vpin_spd = v(ibspd)
echo "ib_vco_ua = $&ib_vco"
set op_vco = $&ib_vco
echo "ib_buf_ua = $&ib_buf"
set op_buf = $&ib_buf
echo "ib_pre_ua = $&ib_pre"
set op_pre = $&ib_pre
echo "ib_spd_ua = $&ib_spd"
set op_spd = $&ib_spd
echo "ib_ss_ua = $&ib_ss"
set op_ss = $&ib_ss
echo "ib_cp_ua = $&ib_cp"
set op_cp = $&ib_cp
echo "vmid_v = $&vmid_op"
set vmid_set = $&vmid_op
echo "p_bias_mw = $&p_bias"
echo "vpin_npn_v = $&vpin_vco"
echo "vpin_nmos_v = $&vpin_spd"

* VMID output resistance from a 1 uA load step
alter iload dc=1e-6
op
let rout = ($vmid_set - v(vmid))/1e-6/1e3
echo "vmid_rout_kohm = $&rout"
alter iload dc=0

tran 20n 50u
* start-up: every output within 10 % of its settled value (35 us) by 12 us, 2 us after the ramp
let ok = 1
meas tran early_vco find i(vsvco) at=12u
meas tran late_vco find i(vsvco) at=35u
if early_vco < 0.9*late_vco
  let ok = 0
end
if late_vco < 0.9*$op_vco*1e-6
  let ok = 0
end
meas tran early_buf find i(vsbuf) at=12u
meas tran late_buf find i(vsbuf) at=35u
if early_buf < 0.9*late_buf
  let ok = 0
end
if late_buf < 0.9*$op_buf*1e-6
  let ok = 0
end
meas tran early_pre find i(vspre) at=12u
meas tran late_pre find i(vspre) at=35u
if early_pre < 0.9*late_pre
  let ok = 0
end
if late_pre < 0.9*$op_pre*1e-6
  let ok = 0
end
meas tran early_spd find i(vsspd) at=12u
meas tran late_spd find i(vsspd) at=35u
if early_spd < 0.9*late_spd
  let ok = 0
end
if late_spd < 0.9*$op_spd*1e-6
  let ok = 0
end
meas tran early_ss find i(vsss) at=12u
meas tran late_ss find i(vsss) at=35u
if early_ss < 0.9*late_ss
  let ok = 0
end
if late_ss < 0.9*$op_ss*1e-6
  let ok = 0
end
meas tran early_cp find i(vscp) at=12u
meas tran late_cp find i(vscp) at=35u
if early_cp < 0.9*late_cp
  let ok = 0
end
if late_cp < 0.9*$op_cp*1e-6
  let ok = 0
end
echo "startup_ok = $&ok"

meas tran off_vdd find i(vvdd) at=49u
meas tran off_vcc find i(vvcc) at=49u
let ioff = -(off_vdd + off_vcc)*1e6
echo "i_off_ua = $&ioff"
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
