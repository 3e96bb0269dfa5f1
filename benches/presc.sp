Pipwake prescaler: presc45 at 9 GHz from the tank at its smallest swing, MC held, RSTN released
.param fin=9e9
* the smallest tank swing a side of the three corners: the vco bench's lowest point, 504 mV
* differential peak at typical, band 4, VCTRL 0.95 V (CI run of 49d4845)
.param amplitude=0.25
.param modulus=1
.param release=3.05n

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* BIAS CELL
* IBPRE into the prescaler; every other output into a diode like its own block's. The cell has a
* VCC source of its own, so i(vcc) stays the prescaler's.
Vcc_bias vcc_bias 0 {vcc}
Vbias_enable bias_enable_drive 0 {vdd}
Xbias_enable bias_enable bias_enable_drive vdd 0 sg13g2_buf_1
Xbias ib_vco ib_buf ib ib_spd ib_sscp ib_fll vmid bias_enable vcc_bias vdd 0 bias
Xdiode_vco ib_vco ib_vco 0 0 npn13G2 Nx=1
Xdiode_buf ib_buf ib_buf 0 0 npn13G2 Nx=1
Xdiode_spd ib_spd ib_spd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xdiode_sscp ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xdiode_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Cw_vmid vmid 0 50f

* TANK: DC at VCC, behind the tank's own resistance a side
Vtank_p tank_p vcc sin(0 {amplitude} {fin} 0 0 0)
Vtank_n tank_n vcc sin(0 {amplitude} {fin} 0 0 180)
Rtank_p tank_p inp 115
Rtank_n tank_n inn 115

* LOGIC THROUGH KIT BUFFERS
Ven enable_drive 0 {vdd}
Xen en enable_drive vdd 0 sg13g2_buf_1
Vmc modulus_drive 0 {modulus*vdd}
Xmc mc modulus_drive vdd 0 sg13g2_buf_1
Vrst reset_drive 0 pwl(0 0 {release} 0 {release+40p} {vdd})
Xrst rstn reset_drive vdd 0 sg13g2_buf_1

Xdut inp inn mc rstn out en ib vcc vdd 0 presc45

* OUT LOAD: TSPC counter input and wire
Ccounter out 0 3f
Cw_out out 0 12f

.control
let fin = 9e9
let periods = 32
foreach mode 1 0
  alterparam modulus = $mode
  reset
  tran 2p 30n 0 2p

  * a failed measure must not leave the previous run's value
  let t_release = 0
  let t_first = 0
  let t_start = 0
  let t_stop = 0
  let i_mean = 0
  meas tran vdd_mean avg v(vdd) from=1n to=2n
  let half = vdd_mean/2
  meas tran t_release when v(rstn)=$&half rise=1
  meas tran t_first when v(out)=$&half rise=1 td=$&t_release

  * OUT's CMOS stage settles over the first ten outputs after release
  meas tran t_start when v(out)=$&half rise=12 td=$&t_release
  meas tran t_stop when v(out)=$&half rise=44 td=$&t_release
  meas tran i_mean avg i(vcc) from=$&t_start to=$&t_stop

  let ratio = (t_stop - t_start)*fin/periods
  let first = floor(t_first*fin) - floor(t_release*fin)
  let current = -1000*i_mean
  if $mode = 1
    echo "ratio5 = $&ratio"
    echo "first_edge_cycles5 = $&first"
    echo "i_vcc_ma = $&current"
  else
    echo "ratio4 = $&ratio"
    echo "first_edge_cycles4 = $&first"
  end
end
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
