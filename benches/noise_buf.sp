buffer input-stage noise at its self-biased trip point
* the corner's models, the buf subcircuit and the kit buffer are included after this title line

* the ring's mid level on both inputs; the coupling capacitors pass no dc
.param level=0.392

Vsupply vdd 0 {vdd}
Vinp inp_source 0 dc {level/2} ac 1
Rinp inp_source inp 1k noisy=0
Vinn inn_source 0 dc {level/2}
Rinn inn_source inn 1k noisy=0

Xbuf inp inn clkout clkdiv vdd 0 buf

* tile clock load, a BUFx12f input and 10 fF of wire
Xtile 0 vdd clkout tile BUFx12f_ASAP7_75t_R
Cwire_tile clkout 0 {10f*cscale}
Ctile tile 0 20f

* copy of the clk gates of the divider's first prescaler cell
Nload_in clkdiv_pull clkdiv vdd vdd pmos_lvt nfin=2
Nload_foot clkdiv_foot clkdiv 0 0 nmos_lvt nfin=2
Cload_pull clkdiv_pull 0 1f
Cload_foot clkdiv_foot 0 1f

.control
op
let trip = v(xbuf.amp_p)
echo "buffer_trip = $&trip"
* white noise at the first stage's output, integrated over the band an edge samples
noise v(xbuf.amp_p) vinp dec 10 1meg 100g
let total = onoise_total
echo "buffer_noise_rms = $&total"
echo coctile_run_complete
.endc
.end
