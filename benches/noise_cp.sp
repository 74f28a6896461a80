pump output current noise with up and dn both on, as in the detector's reset pulse
* the corner's models, the cp subcircuit and the bias source are included after this title line

* lock level and pump code, from the loop bench at ss 125 C
.param level=0.392
.param code=9

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}

Vsupply vdd 0 {vdd}
Xbias ibias vdd 0 bias_source

* static levels through a source resistance: up and dn on, pump enabled
Vup up_source 0 {vdd}
Rup up_source up 1k
Vupb upb_source 0 0
Rupb upb_source upb 1k
Vdn dn_source 0 {vdd}
Rdn dn_source dn 1k
Vdnb dnb_source 0 0
Rdnb dnb_source dnb 1k
Ven en_source 0 {vdd}
Ren en_source en 1k
Vicp0 icp0_source 0 {bit0*vdd}
Ricp0 icp0_source icp0 1k
Vicp1 icp1_source 0 {bit1*vdd}
Ricp1 icp1_source icp1 1k
Vicp2 icp2_source 0 {bit2*vdd}
Ricp2 icp2_source icp2 1k
Vicp3 icp3_source 0 {bit3*vdd}
Ricp3 icp3_source icp3 1k
Vicp4 icp4_source 0 {bit4*vdd}
Ricp4 icp4_source icp4 1k

* vctrl held at the lock level; the held source's current is the pump's output noise
Vhold vctrl 0 dc {level} ac 1
Hsense sense 0 Vhold 1

Xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 icp3 icp4 en vbn vdd 0 cp
* regulator tail copy on vbn
Nload load vbn 0 0 nmos_lvt nfin=8 l=42n
Vload load 0 0.2

.nodeset v(xcp.dump)={level}

.control
noise v(sense) vhold dec 4 1k 10g
setplot noise1
let points = length(frequency)
let index = 0
while index < points
  let f = frequency[index]
  let density = onoise_spectrum[index] * onoise_spectrum[index]
  echo "pump_noise $&f = $&density"
  let index = index + 1
end
echo coctile_run_complete
.endc
.end
