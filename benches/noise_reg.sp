regulator output noise at the rail, with its rail capacitor and the ring's load
* the corner's models and the reg subcircuit are included after this title line

* lock level and the running ring's load, from the impulse run
.param level=0.392
.param load=0.33m
.param load_slope=2.9

* supply and bias, the bias diode as the pump makes vbn
Vsupply vdd 0 {vdd}
Iibias vdd vbn 10u
Nbias_diode vbn vbn 0 0 nmos_lvt nfin=2 l=42n

* control voltage from a noiseless source, since the loop model takes the filter's own noise
Vcontrol control_source 0 dc {level} ac 1
Rcontrol control_source vctrl {100*rscale} noisy=0

Xreg vctrl vreg vbn vdd vdd 0 reg

* the ring as its mean current and its incremental conductance, load_slope * load / level,
* both noiseless because the ring's own devices are counted through their impulse sensitivity
Rring vreg 0 {level/(load_slope*load)} noisy=0
Iring 0 vreg {(load_slope - 1)*load}

.control
noise v(vreg) vcontrol dec 4 1k 10g
setplot noise1
let points = length(frequency)
let index = 0
while index < points
  let f = frequency[index]
  let density = onoise_spectrum[index] * onoise_spectrum[index]
  echo "rail_noise $&f = $&density"
  let index = index + 1
end
echo coctile_run_complete
.endc
.end
