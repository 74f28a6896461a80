mismatch bench, what delvtrand does to a device
* benches/mismatch.py puts the corner's header after this title. Each pair is one device with delvtrand = 50 mV
* and one without it but with 50 mV more gate drive; the kit's BSIM-CMG cards take delvtrand in volts as a
* lowering of the threshold's magnitude, so each pair carries the same current, above that of a plain device.

.param shift=0.05
Vdd vdd 0 {vdd}
Vn gate_n 0 0.35
Vn_more gate_n_more 0 {0.35 + shift}
Vp gate_p 0 {vdd - 0.35}
Vp_less gate_p_less 0 {vdd - 0.35 - shift}
Vplain_n plain_n 0 {vdd}
Vshift_n shift_n 0 {vdd}
Vdrive_n drive_n 0 {vdd}
Vplain_p plain_p 0 0
Vshift_p shift_p 0 0
Vdrive_p drive_p 0 0
Nplain_n plain_n gate_n 0 0 nmos_lvt nfin=1
Nshift_n shift_n gate_n 0 0 nmos_lvt nfin=1 delvtrand={shift}
Ndrive_n drive_n gate_n_more 0 0 nmos_lvt nfin=1
Nplain_p plain_p gate_p vdd vdd pmos_lvt nfin=1
Nshift_p shift_p gate_p vdd vdd pmos_lvt nfin=1 delvtrand={shift}
Ndrive_p drive_p gate_p_less vdd vdd pmos_lvt nfin=1

.control
op
let n_plain = -i(vplain_n)
let n_shifted = -i(vshift_n)
let n_driven = -i(vdrive_n)
let p_plain = i(vplain_p)
let p_shifted = i(vshift_p)
let p_driven = i(vdrive_p)
echo "n_plain = $&n_plain"
echo "n_shifted = $&n_shifted"
echo "n_driven = $&n_driven"
echo "p_plain = $&p_plain"
echo "p_shifted = $&p_shifted"
echo "p_driven = $&p_driven"
echo coctile_run_complete
.endc
.end
