detector and pump lock point, the pump's net charge in each reference cycle at two fixed phase errors
* benches/lock_point.py puts the corner's header and the blocks after this title and sets the parameters below

.param level=0.399
.param delay=1.05n
.param lead=0.0075
.param c0=1
.param c1=0
.param c2=0
.param c3=1
.param c4=0

* supply and the pump's bias input as the product feeds it
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Xbias ibias vdd 0 bias_source

* reference and release through the loop bench's drivers; the reference's delay sets the phase error
Vclock clock_source 0 pulse(0 {vdd} {delay} 20p 20p 1.98n 4n)
Xclock clock_source ref aux 0 driver
Vrelease release_source 0 pwl(0 {vdd} 1.02n {vdd} 1.04n 0)
Xrelease release_source rst aux 0 driver

* the detector and the pump at the code, VCTRL held at the lock level, its source reading the pump's charge
Vc0 code0 0 {c0*vdd}
Vc1 code1 0 {c1*vdd}
Vc2 code2 0 {c2*vdd}
Vc3 code3 0 {c3*vdd}
Vc4 code4 0 {c4*vdd}
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl ibias code0 code1 code2 code3 code4 vdd vbn vdd 0 cp
Vvctrl vctrl 0 {level}

* feedback at exactly the reference rate from the divider's output stage, as in the settling run
Bphase 0 phase I=0.25e9*0.5*(1-tanh(40*(v(rst)/{vdd}-0.5)))
Cphase phase 0 1
Bprescaled prescaled 0 V={vdd}/2*(1+tanh(8*sin(2*pi*6*v(phase))))*u(v(phase)+1/12)
Bterminal terminal 0 V={vdd}/2*(1+tanh(100*(cos(2*pi*(v(phase)-23/24))-cos(pi/6))))*u(v(phase)-0.5)
Xfb_rstb rst fb_rstb vdd 0 div_inv
Xfb_rsti fb_rstb fb_rsti vdd 0 div_inv
Xfb_output terminal prescaled fb_rsti fb_rstb fbb fb vdd 0 div_output
Xfb_open fbb fb_rstb fb_open vdd 0 div_nand
Cw_fbb fbb 0 {cwire}
Cw_fb_open fb_open 0 {cwire}
.ic v(phase)={-lead}

.save v(ref) v(fb) i(vvctrl)
* the truncation-error control paces the step through the detector's edges only with a charge tolerance far under
* the default 10 fC, since each edge moves well under 1 fC
.options method=trap chgtol=1e-18
.control
* the largest step, which the bench halves to show the lock point converged
set largest = 2p
tran 1p 33n 0 $largest
wrdata lock_point.txt v(ref) v(fb) i(vvctrl)
rusage trantime tranpoints
echo coctile_run_complete
.endc
.end
