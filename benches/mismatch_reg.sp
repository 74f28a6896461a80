mismatch bench, regulator tracking VREG - VCTRL over the window at both loads
* benches/mismatch.py puts the corner's header and the seeded blocks after this title

* supply, the pump's bias as reg.py makes it (10 uA, 10 Mohm, 100 fF, the 2 kohm line into its diode), one a regulator
Vdd vdd 0 {vdd}
Ibias_min vdd ibias_min 10u
Rsource_min vdd ibias_min 10meg
Cibias_min ibias_min 0 {100f*cscale}
Rline_min ibias_min vbn_min {2k*rscale}
Ndiode_min vbn_min vbn_min 0 0 nmos_lvt nfin=2 l=42n
Cvbn_min vbn_min 0 {100f*cscale}
Ibias_max vdd ibias_max 10u
Rsource_max vdd ibias_max 10meg
Cibias_max ibias_max 0 {100f*cscale}
Rline_max ibias_max vbn_max {2k*rscale}
Ndiode_max vbn_max vbn_max 0 0 nmos_lvt nfin=2 l=42n
Cvbn_max vbn_max 0 {100f*cscale}

* control voltage through 100 ohm, and the ring stand-ins of reg.py: 0.2 and 1 mA at 0.4 V
Vcontrol control_source 0 0.32
Rcontrol control_source vctrl {100*rscale}
Xreg_min vctrl vreg_min vbn_min vdd vdd 0 reg
Xreg_max vctrl vreg_max vbn_max vdd vdd 0 reg
Rload_min vreg_min 0 2000
Rload_max vreg_max 0 400

.control
foreach level 0.32 0.35 0.39 0.43 0.46
  alter vcontrol dc=$level
  op
  let error_min = v(vreg_min) - v(vctrl)
  let error_max = v(vreg_max) - v(vctrl)
  echo "level = $level"
  echo "error_min = $&error_min"
  echo "error_max = $&error_max"
end
echo coctile_run_complete
.endc
.end
