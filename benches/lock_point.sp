loop lock point, the filter's net charge in each reference cycle at a fixed phase error
* benches/lock_point.py puts the corner's header and the blocks after this title and sets the parameters below

.param level=0.399
.param delay=1.07n
.param lead=0.0075
.param c0=1 c1=0 c2=0 c3=1 c4=0
.param d0=0 d1=0 d2=1 d3=0 d4=0 d5=1
.param ring0=-1.3e-3 ring1=4.6e-3 ring2=0

* supply and the pump's bias input as the product feeds it
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Xbias ibias vdd 0 bias_source

* reference and release through the loop bench's drivers; the reference's delay sets the phase error, and its first
* edge comes a cycle after the release, since an edge right after it would hold UP for a whole cycle and kick VCTRL
Vclock clock_source 0 pulse(0 {vdd} {delay+4e-9} 20p 20p 1.98n 4n)
Xclock clock_source ref aux 0 driver
Vrelease release_source 0 pwl(0 {vdd} 1.02n {vdd} 1.04n 0)
Xrelease release_source rst aux 0 driver

* detector and pump at the code, into the filter
Vc0 code0 0 {c0*vdd}
Vc1 code1 0 {c1*vdd}
Vc2 code2 0 {c2*vdd}
Vc3 code3 0 {c3*vdd}
Vc4 code4 0 {c4*vdd}
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl ibias code0 code1 code2 code3 code4 vdd vbn vdd 0 cp
Xlf vctrl vc1 0 lf

* the integrating node held at the lock level; with C2 and C1 carrying no mean current, its source's mean current
* is every charge that enters the filter
Vhold vc1 0 {level}

* every other block on vctrl and vc1 as the analog top wires it in lock: the DAC at the preset code with the string
* on and its buffer and switches off, the temperature sensor on with its select on vctrl, the comparator idle, the
* regulator on with the ring's fitted current as load
Vd0 dac0 0 {d0*vdd}
Vd1 dac1 0 {d1*vdd}
Vd2 dac2 0 {d2*vdd}
Vd3 dac3 0 {d3*vdd}
Vd4 dac4 0 {d4*vdd}
Vd5 dac5 0 {d5*vdd}
Vreference vref_source 0 0.5
Rreference vref_source vref 100
Creference vref 0 2p
Xdac dac0 dac1 dac2 dac3 dac4 dac5 vdd 0 0 vctrl vc1 tap vref vdd 0 dac
Xtsense vctrl 0 vdd vref cmp_inp vdd 0 tsense
Xcmp cmp_inp tap 0 0 decision decisionb vdd 0 cmp
* the latch holds a decision in lock; the operating point finds it balanced, and its fall from there stopped the run
* at 0.11 to 0.2 ns with a time step too small, damped or not, so a pull of 5 ua on its output sets it just after the
* operating point, which the pull would leave without a solution at ff, -40 c
Idecision decision 0 pwl(0 0 5p 5u 25p 5u 30p 0)
Xreg vctrl vreg vbn vdd vdd 0 reg
Bring vreg 0 I=max({ring2}*v(vreg)*v(vreg)+{ring1}*v(vreg)+{ring0}, 0)

* wire between the blocks, as on the analog top
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_cmp_inp cmp_inp 0 {cwire}
Cw_vreg vreg 0 {cwire}
Cw_decisionb decisionb 0 {cwire}

* feedback at exactly the reference rate from the divider's output stage, as in the settling run, its phase in
* feedback cycles on 1 pF
Bphase 0 phase I=1e-12*0.25e9*0.5*(1-tanh(40*(v(rst)/{vdd}-0.5)))
Cphase phase 0 1p
Bprescaled prescaled 0 V={vdd}/2*(1+tanh(8*sin(2*pi*6*v(phase))))*u(v(phase)+1/12)
Bterminal terminal 0 V={vdd}/2*(1+tanh(100*(cos(2*pi*(v(phase)-23/24))-cos(pi/6))))*u(v(phase)-0.5)
Xfb_rstb rst fb_rstb vdd 0 div_inv
Xfb_rsti fb_rstb fb_rsti vdd 0 div_inv
Xfb_output terminal prescaled fb_rsti fb_rstb fbb fb vdd 0 div_output
Xfb_open fbb fb_rstb fb_open vdd 0 div_nand
Cw_fbb fbb 0 {cwire}
Cw_fb_open fb_open 0 {cwire}
Cw_fb_rstb fb_rstb 0 {cwire}
Cw_fb_rsti fb_rsti 0 {cwire}
.ic v(phase)={-lead}

.save v(ref) v(fb) i(vhold) v(vctrl) v(vreg)
* the truncation-error control paces the step through the detector's edges only with a charge tolerance far under
* the default 10 fC, since each edge moves well under 1 fC; the operating point, with the comparator's latch
* balanced, took more than the default 100 newton iterations at ff, -40 c, where gmin and source stepping failed
.options method=trap chgtol=1e-18 itl1=1000
.control
* the largest step, which the loop bench halves to show the lock point converged
set largest = 8p
tran 1p 16n 0 $largest
wrdata lock_point.txt v(ref) v(fb) i(vhold) v(vctrl) v(vreg)
rusage trantime tranpoints
echo coctile_run_complete
.endc
.end
