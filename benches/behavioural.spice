* BEHAVIOURAL OSCILLATOR
* Excess phase against fnom integrates on a 1 F capacitor, so v(PHASE) is in radians and
* v(FREQ) is the oscillator frequency in GHz. The tuning curve of the selected band is a cubic in
* (VCTRL - vcentre), continued along its end slopes outside [vlow, vhigh].
*
* The carrier is present only in a window after each REF edge, which covers the sampler's track
* window with margin, and only while the gate source vgate is 1 (the bench raises it with alter).
* The window is a pulse source, so its corners are breakpoints. Elsewhere the tank rests at VCC
* and the time step grows to the deck's tmax. The phase, and so the divider, runs all the time.
* Nothing but the sampler reads the tank in this run.
.subckt osc_behavioural TP TN VCTRL PHASE FREQ VCC VSS
+ fnom=7.75e9 vcentre=0.6 c0=7.75e9 c1=-400e6 c2=0 c3=0 vlow=0.25 vhigh=0.95
+ amplitude=0.3 rtank=115 theta0=0 tref=4e-9 tedge=1e-9 topen=-0.05e-9 tclose=0.55e-9
+ rampopen=0.04e-9 rampclose=0.01e-9

* tuning curve
* ngspice's a^b takes the magnitude of a, so the odd power is written as a product.
Bclamp vclamp VSS V = min(max(v(VCTRL), vlow), vhigh)
Bfreq FREQ VSS V = (c0 + c1*(v(vclamp) - vcentre) + c2*(v(vclamp) - vcentre)^2
+ + c3*(v(vclamp) - vcentre)*(v(vclamp) - vcentre)^2
+ + (c1 + 2*c2*(v(vclamp) - vcentre) + 3*c3*(v(vclamp) - vcentre)^2)*(v(VCTRL) - v(vclamp)))*1e-9
Rfreq FREQ VSS 1meg

* excess phase; the source is zero at the operating point, which then holds theta0
Btheta VSS PHASE I = 2*pi*(v(FREQ)*1e9 - fnom)*min(time*1e12, 1)
Ctheta PHASE VSS 1
Rtheta PHASE phase_start 1meg
Vtheta phase_start VSS {theta0}

* carrier window after each REF edge, fully open from topen to tclose
Vwindow window VSS pulse(0 1 {tedge + topen - rampopen} {rampopen} {rampclose}
+ {tclose - topen} {tref})
Vgate gate VSS 0

* tank, antiphase sides, each through the tank's source resistance
Bpositive tank_p VSS V = v(VCC) + amplitude*v(gate)*v(window)*sin(2*pi*fnom*time + v(PHASE))
Bnegative tank_n VSS V = v(VCC) - amplitude*v(gate)*v(window)*sin(2*pi*fnom*time + v(PHASE))
Rpositive tank_p TP {rtank}
Rnegative tank_n TN {rtank}

* A source alone sets no time step. This RC (2 ps), loading only its own source, follows the
* windowed carrier; its charge is large against chgtol, so its truncation error sets the step
* inside the window and lets it grow outside.
Bpace pace_source VSS V = v(gate)*v(window)*sin(2*pi*fnom*time + v(PHASE))
Rpace pace_source pace 0.2
Cpace pace VSS 10p
.ends

* BEHAVIOURAL DIVIDER
* FB rises once every M oscillator cycles of the same total phase, latency after the cycle that
* completes the count. The phase a latency earlier is taken as the present phase less
* FREQ*latency, exact while the frequency is steady over one latency. The offset (in FB cycles)
* places the first edge. The tanh edge has the 10-90 % time trise.
.subckt div_behavioural FB PHASE FREQ VDD VSS
+ fnom=7.75e9 modulus=31 latency=300e-12 offset=0 trise=40e-12 rout=200
Bcount count VSS V = (fnom*time + v(PHASE)/(2*pi) - v(FREQ)*1e9*latency)/modulus - offset
Rcount count VSS 1meg
Bedge fb_internal VSS V = 0.5*v(VDD)*(1 + tanh(2.2*modulus/(2*pi*fnom*trise)*sin(2*pi*v(count))))
Rout fb_internal FB {rout}
* RC (2 ps) whose truncation error resolves the edge, as in the oscillator
Rpace fb_internal pace 0.2
Cpace pace VSS 10p
.ends
