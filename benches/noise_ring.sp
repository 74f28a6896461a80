ring device noise with the ring held at one phase of its cycle
* the corner's models and the ring subcircuit are included after this title line

* node voltages at one phase of the running ring, from the impulse run
.param band=0
.param rail=0.392
.param p1=0.39
.param n1=0
.param p2=0.2
.param n2=0.2
.param p3=0
.param n3=0.39
.param p4=0.2
.param n4=0.2

.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}

* rail and band bits held; the regulator's noise is taken by its own run
Vrail vreg 0 dc {rail} ac 1
Vband0 band0_source 0 {bit0*vdd}
Rband0 band0_source band0 1k noisy=0
Vband1 band1_source 0 {bit1*vdd}
Rband1 band1_source band1 1k noisy=0
Vband2 band2_source 0 {bit2*vdd}
Rband2 band2_source band2 1k noisy=0

Xring vreg band0 band1 band2 outp outn 0 ring

* every stage output held, so the source at a node carries the noise current of the devices on it
Vhold_p1 xring.p1 0 {p1}
Vhold_n1 xring.n1 0 {n1}
Vhold_p2 xring.p2 0 {p2}
Vhold_n2 xring.n2 0 {n2}
Vhold_p3 xring.p3 0 {p3}
Vhold_n3 xring.n3 0 {n3}
Vhold_p4 outp 0 {p4}
Vhold_n4 outn 0 {n4}
Hsense_p2 sense_p2 0 Vhold_p2 1
Hsense_n2 sense_n2 0 Vhold_n2 1

.control
op
* node capacitance at this phase: the held node's ac current with every other node held, as a kick sees it
alter vrail acmag = 0
foreach node p2 n2
  alter vhold_$node acmag = 1
  ac lin 1 10g 10g
  let capacitance = abs(imag(i(vhold_$node))) / (2 * pi * 10e9)
  echo "node_capacitance $node = $&capacitance"
  alter vhold_$node acmag = 0
end
alter vrail acmag = 1
* onoise is in A/sqrt(Hz) through the unit transresistance; a device's total and its flicker part are printed
foreach node p2 n2
  noise v(sense_$node) vrail dec 2 1k 10g 1
  * the spectra are in the plot before the integrated one
  setplot previous
  let index = 0
  while index < length(frequency)
    let f = frequency[index]
    foreach name nmain_p2p nmain_n2p nlatch_p2p nlatch_n2p nmain_p2n nmain_n2n nlatch_p2n nlatch_n2n nmain_p2p_1overf nmain_n2p_1overf nlatch_p2p_1overf nlatch_n2p_1overf nmain_p2n_1overf nmain_n2n_1overf nlatch_p2n_1overf nlatch_n2n_1overf
      let spectrum = onoise_n.xring.$name
      let density = spectrum[index]^2
      echo "device_noise $node $name $&f = $&density"
    end
    let index = index + 1
  end
end
echo coctile_run_complete
.endc
.end
