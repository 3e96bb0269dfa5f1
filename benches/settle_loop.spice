* Settling loop around xoscillator and xdivider, which model/corner.py fits at the corner and
* places beside this file with the parameters ref_delay, ref_edge, preset_end and handover.

* SUPPLIES
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* REFERENCE
vref ref_source 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {2e-9 - ref_edge} 4e-9)
rref ref_source ref_in 50
xref ref ref_in vdd 0 sg13g2_buf_4

* LOGIC LEVELS
* The bench times the sequence until the logic drives it: preset, helper until the hand-over,
* then the sampler with the helper pump off and the flag at DZ_f.
ven_bias en_bias_source 0 {vdd}
ren_bias en_bias_source en_bias_in 100
xen_bias en_bias en_bias_in vdd 0 sg13g2_buf_1

vpreset preset_source 0 pwl(0 {vdd} {preset_end} {vdd} {preset_end + 100e-12} 0)
rpreset preset_source preset_in 100
xpreset preset preset_in vdd 0 sg13g2_buf_1

vsleep sleep_source 0 0
rsleep sleep_source sleep_in 100
xsleep sleep sleep_in vdd 0 sg13g2_buf_1

ven_pfd en_pfd_source 0 {vdd}
ren_pfd en_pfd_source en_pfd_in 100
xen_pfd en_pfd en_pfd_in vdd 0 sg13g2_buf_1

vclr clr_source 0 pwl(0 0 {preset_end} 0 {preset_end + 100e-12} {vdd} {preset_end + 20e-9} {vdd}
+ {preset_end + 20.1e-9} 0)
rclr clr_source clr_in 100
xclr clr clr_in vdd 0 sg13g2_buf_1

ven_fll en_fll_source 0 pwl(0 0 {preset_end} 0 {preset_end + 100e-12} {vdd} {handover} {vdd}
+ {handover + 100e-12} 0)
ren_fll en_fll_source en_fll_in 100
xen_fll en_fll en_fll_in vdd 0 sg13g2_buf_1

vdzsel dzsel_source 0 pwl(0 0 {handover} 0 {handover + 100e-12} {vdd})
rdzsel dzsel_source dzsel_in 100
xdzsel dzsel dzsel_in vdd 0 sg13g2_buf_1

ven_sampler en_sampler_source 0 pwl(0 0 {handover} 0 {handover + 100e-12} {vdd})
ren_sampler en_sampler_source en_sampler_in 100
xen_sampler en_sampler en_sampler_in vdd 0 sg13g2_buf_1

vwclr wclr_source 0 pwl(0 0 {handover + 100e-9} 0 {handover + 100.1e-9} {vdd} {handover + 120e-9} {vdd}
+ {handover + 120.1e-9} 0)
rwclr wclr_source wclr_in 100
xwclr wclr wclr_in vdd 0 sg13g2_buf_1

* g_m code 011, the reset default
vg0 g0_source 0 {vdd}
rg0 g0_source g0_in 100
xg0 g0 g0_in vdd 0 sg13g2_buf_1
vg1 g1_source 0 {vdd}
rg1 g1_source g1_in 100
xg1 g1 g1_in vdd 0 sg13g2_buf_1
vg2 g2_source 0 0
rg2 g2_source g2_in 100
xg2 g2 g2_in vdd 0 sg13g2_buf_1

* BLOCKS
xspd tp tn ref sp sn pul win wclr en_sampler ibspd vcc vdd 0 spd
xsscp sp sn pul vctrl g0 g1 g2 en_sampler sleep ibss vdd 0 sscp
xpfd ref fb up dn flag clr dzsel en_pfd vdd 0 pfd_dz
xfll up dn preset vmid vctrl sleep en_fll ibcp vdd 0 fll_cp
xlpf vctrl nz 0 lpf
xbias ibvco ibbuf ibpre ibspd ibss ibcp vmid en_bias vcc vdd 0 bias

* LOADS
* bias outputs whose blocks are behavioural or absent here: their diode-connected npn inputs
xqvco ibvco ibvco 0 0 npn13G2 Nx=1
xqbuf ibbuf ibbuf 0 0 npn13G2 Nx=1
xqpre ibpre ibpre 0 0 npn13G2 Nx=1
* logic inputs on FLAG and WIN
xflag flag_logic flag vdd 0 sg13g2_buf_1
xwin win_logic win vdd 0 sg13g2_buf_1
Cwvctrl vctrl 0 20f  $ wire estimate
Cwfb fb 0 5f  $ wire estimate
Cwref ref 0 10f  $ wire estimate
