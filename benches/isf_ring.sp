ring impulse sensitivity by charge kicks, stage 2 outputs and the rail
* the corner's models, the reg, ring and buf subcircuits and the kit buffer are included after this title line

* operating point: the band and level that give 3.0 GHz at ss 125 C
.param band=0
.param level=0.392
.param period=333.65p

* kicks: current pulses of 1 ps rise, 1 ps top and 1 ps fall, so each carries kick * 2 ps;
* a sweep's kicks lie spacing + 1/count cycles apart, so their phases step through one cycle
.param kick=150u
.param settle=5n
.param spacing=4
.param count=20
.param count_n=20
.param count_pairs=4
.param kick_rail=30m
.param spacing_rail=10
.param count_rail=6
.param kick_rise=1p
.param kick_width=1p

* a small step of the control voltage at the end gives the rail's gain
.param level_step=4m
.param step_settle=5n
.param step_measure=3n

.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}
.param pitch_p={(spacing + 1/count)*period}
.param pitch_n={(spacing + 1/count_n)*period}
.param pitch_pairs={(2*spacing + 1/count_pairs)*period}
.param pitch_rail={(spacing_rail + 1/count_rail)*period}
.param start_p={settle}
.param start_n={start_p + count*pitch_p}
.param start_pairs={start_n + count_n*pitch_n}
.param start_rail={start_pairs + count_pairs*pitch_pairs}
.param start_step={start_rail + count_rail*pitch_rail}
.param stop={start_step + step_settle + step_measure}

* supplies, the buffer on its own
Vsupply vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}

* bias diode at the ibias boundary, as the pump makes vbn
Iibias vdd vbn 10u
Nbias_diode vbn vbn 0 0 nmos_lvt nfin=2 l=42n

* control voltage held as the preset buffer holds it
Vcontrol control_source 0 pulse({level} {level + level_step} {start_step} 20p 20p 1 2)
Rcontrol control_source vctrl {100*rscale}

* band bits from the logic, static full-supply levels
Vband0 band0_source 0 {bit0*vdd}
Rband0 band0_source band0 1k
Vband1 band1_source 0 {bit1*vdd}
Rband1 band1_source band1 1k
Vband2 band2_source 0 {bit2*vdd}
Rband2 band2_source band2 1k

Xreg vctrl vreg vbn vdd vdd 0 reg
Xring vreg band0 band1 band2 outp outn 0 ring
Xbuf outp outn clkout clkdiv vdd_buffer 0 buf

* tile clock load, a BUFx12f input and 10 fF of wire
Xtile 0 vdd clkout tile BUFx12f_ASAP7_75t_R
Cwire_tile clkout 0 {10f*cscale}
Ctile tile 0 20f

* copy of the clk gates of the divider's two prescaler cells
Nload1_in clkdiv_pull1 clkdiv vdd vdd pmos_lvt nfin=2
Nload1_charge clkdiv_charge1 clkdiv vdd vdd pmos_lvt nfin=2
Nload1_foot clkdiv_foot1 clkdiv 0 0 nmos_lvt nfin=2
Nload1_out clkdiv_tail1 clkdiv 0 0 nmos_lvt nfin=2
Cload1_pull clkdiv_pull1 0 1f
Cload1_charge clkdiv_charge1 0 1f
Cload1_foot clkdiv_foot1 0 1f
Cload1_tail clkdiv_tail1 0 1f
Nload2_in clkdiv_pull2 clkdiv vdd vdd pmos_lvt nfin=2
Nload2_charge clkdiv_charge2 clkdiv vdd vdd pmos_lvt nfin=2
Nload2_foot clkdiv_foot2 clkdiv 0 0 nmos_lvt nfin=2
Nload2_out clkdiv_tail2 clkdiv 0 0 nmos_lvt nfin=2
Cload2_pull clkdiv_pull2 0 1f
Cload2_charge clkdiv_charge2 0 1f
Cload2_foot clkdiv_foot2 0 1f
Cload2_tail clkdiv_tail2 0 1f

* kick sweeps, one after another: p2, n2, pairs on p2 of one kick and, spacing cycles later at nearly
* the same phase, a kick of twice the charge, then the rail
Ikick_p 0 xring.p2 pulse(0 {kick} {start_p} {kick_rise} {kick_rise} {kick_width} {pitch_p} {count})
Ikick_n 0 xring.n2 pulse(0 {kick} {start_n} {kick_rise} {kick_rise} {kick_width} {pitch_n} {count_n})
Ikick_single 0 xring.p2 pulse(0 {kick} {start_pairs} {kick_rise} {kick_rise} {kick_width} {pitch_pairs} {count_pairs})
Ikick_double 0 xring.p2 pulse(0 {2*kick} {start_pairs + spacing*period} {kick_rise} {kick_rise} {kick_width} {pitch_pairs} {count_pairs})
Ikick_rail 0 vreg pulse(0 {kick_rail} {start_rail} {kick_rise} {kick_rise} {kick_width} {pitch_rail} {count_rail})

* start from the ring's mid level with one stage kicked; the initial conditions hold only for the operating point
.ic v(outp)={level/2} v(outn)={level/2} v(xring.p1)=0
.option method=trap
* at least 200 steps a 3.0 GHz cycle
.tran 1.65p {stop} 0 1.65p

.control
save v(outp) v(outn) v(xring.p1) v(xring.n1) v(xring.p2) v(xring.n2) v(xring.p3) v(xring.n3) v(vreg) v(xbuf.amp_p) @n.xreg.npass[ids] @n.xreg.nbleed[ids] @ikick_p[current] @ikick_n[current] @ikick_single[current] @ikick_double[current] @ikick_rail[current] v(control_source)
run
wrdata isf.txt v(outp) v(outn) v(xring.p1) v(xring.n1) v(xring.p2) v(xring.n2) v(xring.p3) v(xring.n3) v(vreg) v(xbuf.amp_p) @n.xreg.npass[ids] @n.xreg.nbleed[ids] @ikick_p[current] @ikick_n[current] @ikick_single[current] @ikick_double[current] @ikick_rail[current] v(control_source)
echo coctile_run_complete
.endc
.end
